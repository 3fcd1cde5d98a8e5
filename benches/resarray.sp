resistor array ratio error of every resistor array cell
* Specification (shared architecture, section 1.3): resarray.ratio_error_pct, the worst
* ratio error between the matched resistors of every resistor array cell, <= 0.5 % at
* every corner, after extraction.
* Circuit: rpair's resistors A and B (four units each, nominal ratio 1) each see 1.0 V on
* their p end and 0.5 V on their n end, the substrate at 0 V; 0 V sources read their
* currents. R = 0.5 V / I; ratio error = |R_A / (N * R_B) - 1|, N = 4 / 4.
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
