mirror ratio error of every mirror cell, output held at the diode's voltage
* Row mirror_ratio (doc/primitives.rst).
Vsupply vdd 0 {vdd}
* nfet 1:3 mirror, 25 uA in
Iin_n3 vdd in_n3 25u
Xn3 in_n3 out_n3 0 nmirror3
Ehold_n3 hold_n3 0 in_n3 0 1
Vsense_n3 hold_n3 out_n3 0
* pfet 1:1 mirror, 50 uA in
Iin_p1 in_p1 0 50u
Xp1 in_p1 out_p1 vdd pmirror1
Ehold_p1 hold_p1 0 in_p1 0 1
Vsense_p1 out_p1 hold_p1 0
* pfet mirror pair 1:4 (the detector's MP2/MP3 and MP2'/MP3'), 25 uA into each diode
Iin_qa in_qa 0 25u
Iin_qb in_qb 0 25u
Xq in_qa out_qa in_qb out_qb vdd pmirrorpair
Ehold_qa hold_qa 0 in_qa 0 1
Vsense_qa out_qa hold_qa 0
Ehold_qb hold_qb 0 in_qb 0 1
Vsense_qb out_qb hold_qb 0
.control
set num_threads=1
op
let err_n3 = 100 * abs(i(Vsense_n3) / (3 * 25u) - 1)
let err_p1 = 100 * abs(i(Vsense_p1) / (1 * 50u) - 1)
let err_qa = 100 * abs(i(Vsense_qa) / (4 * 25u) - 1)
let err_qb = 100 * abs(i(Vsense_qb) / (4 * 25u) - 1)
let worst = max(max(err_n3, err_p1), max(err_qa, err_qb))
echo "ratio_error_pct_nmirror3 = $&err_n3"
echo "ratio_error_pct_pmirror1 = $&err_p1"
echo "ratio_error_pct_pmirrorpair_a = $&err_qa"
echo "ratio_error_pct_pmirrorpair_b = $&err_qb"
echo "ratio_error_pct = $&worst"
.endc
.end
