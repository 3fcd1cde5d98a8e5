MIM array ratio error, each capacitor read from its top plate's AC current
* Row mim_ratio (doc/primitives.rst). Both top plates swing together, so the coupling
* between them carries no current.
Vsupply vdd 0 {vdd}
Vtop_a ca 0 dc 0 ac 1
Vtop_b cb 0 dc 0 ac 1
Vbot bot 0 0
Xmim ca cb bot 0 mimpair
.control
set num_threads=1
ac lin 1 1meg 1meg
let w_rad = 2 * pi * real(frequency)
let ca_ff = 1e15 * mag(i(Vtop_a)) / w_rad
let cb_ff = 1e15 * mag(i(Vtop_b)) / w_rad
let signed = 100 * (ca_ff / cb_ff - 1)
let error = abs(signed)
echo "ca_ff = $&ca_ff"
echo "cb_ff = $&cb_ff"
echo "ratio_error_pct = $&error"
echo "mim_pct_signed = $&signed"
.endc
.end
