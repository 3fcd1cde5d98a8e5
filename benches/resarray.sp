resistor array ratio error of every resistor array cell
* Row res_ratio (doc/primitives.rst).
Vsupply vdd 0 {vdd}
Vhigh vhigh 0 1.0
Vlow vlow 0 0.5
Vsense_pa vhigh pa 0
Vsense_pb vhigh pb 0
Vsense_na na vlow 0
Vsense_nb nb vlow 0
Xr pa na pb nb 0 rpair
.control
set num_threads=1
op
let r_a = 0.5 / i(Vsense_pa)
let r_b = 0.5 / i(Vsense_pb)
let r_a_kohm = r_a / 1000
let r_b_kohm = r_b / 1000
let err = 100 * abs(r_a / (1 * r_b) - 1)
echo "r_a_kohm = $&r_a_kohm"
echo "r_b_kohm = $&r_b_kohm"
echo "ratio_error_pct = $&err"
.endc
.end
