switch device on-resistance, gate fed through its gate resistor
* The project's own stretch row switch_ron (signoff/primitives.toml): the on-resistance of
* the switch device nswitch at Vds near 0, at most 20 ohm at every corner, after extraction.
* Circuit: the gate port at vdd (through the cell's 18 kohm gate resistor, which carries no
* DC current), the body port and the substrate at 0 V, the deep n-well at vdd; 10 mV from
* d to s. R_on = 10 mV / I(d).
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
