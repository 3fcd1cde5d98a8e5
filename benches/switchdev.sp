switch device on-resistance, gate fed through its gate resistor
* The project's stretch row switch_ron (doc/primitives.rst). The gate resistor carries no
* DC current, so the gate sits at vdd.
Vsupply vdd 0 {vdd}
Vgate g vdd 0
Vbody b 0 0
Vdrain d 0 0.01
Vsource s 0 0
Xsw d s g b vdd 0 nswitch
.control
set num_threads=1
op
let ron_ohm = 0.01 / abs(i(Vdrain))
echo "ron_ohm = $&ron_ohm"
.endc
.end
