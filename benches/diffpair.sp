diff pair input-referred systematic offset with equal loads
* Specification (shared architecture, section 1.3): diffpair.offset_mv, the input-referred
* systematic offset of every diff pair cell with equal loads, within +-0.5 mV at every
* corner, after extraction.
* Circuit: ndiffpair with its design tail current (blocks/primitives/sizing.py) from an
* ideal source, two equal 30 kohm loads to vdd, inn held at a 0.9 V common mode. A
* voltage-controlled source closes a loop from the outputs back to inp and nulls
* outp - outn; the input difference that it needs is the offset.
* Measured twice: ngspice prints offset_mv_meas (.meas at 0.9 V of a three-point sweep of
* the common mode, 0.899 to 0.901 V), and
* benches/diffpair_post.py prints offset_mv from the wrdata table with numpy, and the
* difference of the two as offset_twice_mv.
Vsupply vdd 0 {vdd}
Vcm vcm 0 0.9
Vinn inn vcm 0
Itail tail 0 20u
Rload_p vdd outp 30k
Rload_n vdd outn 30k
Eloop inp vcm outn outp 1000
Xdp inp inn outp outn tail 0 ndiffpair
.control
set num_threads=1
dc Vcm 0.899 0.9011 0.001
let vid = v(inp) - v(inn)
meas dc offset_v find vid at=0.9
let offset_mv_meas = 1000 * offset_v
echo "offset_mv_meas = $&offset_mv_meas"
wrdata diffpair_op.txt v(inp) v(inn) v(outp) v(outn)
.endc
.end
