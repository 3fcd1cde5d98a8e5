diff pair input-referred systematic offset with equal loads
* Row diffpair_offset and the project's row diffpair_twice (doc/primitives.rst).
* A controlled source closes a loop from the outputs back to inp and nulls outp - outn;
* the input difference that it needs is the offset. benches/diffpair_post.py measures it
* again with numpy on the wrdata tables. The nfet pair ndiffpair has its tail sunk to
* ground and its loads to vdd; the pfet pair pdiffpair is its mirror image,
* and its common mode follows the same sweep.
Vsupply vdd 0 {vdd}
Vcm vcm 0 0.9
Vinn inn vcm 0
Itail tail 0 20u
Rload_p vdd outp 30k
Rload_n vdd outn 30k
Eloop inp vcm outn outp 1000
Xdp inp inn outp outn tail 0 ndiffpair

Vcm_p vcm_p vcm 0
Vinn_p inn_p vcm_p 0
Itail_p vdd tail_p 20u
Rload_pp outp_p 0 30k
Rload_pn outn_p 0 30k
Eloop_p inp_p vcm_p outn_p outp_p 1000
Xdpp inp_p inn_p outp_p outn_p tail_p vdd pdiffpair
.control
set num_threads=1
dc Vcm 0.899 0.9011 0.001
let vid = v(inp) - v(inn)
meas dc offset_v find vid at=0.9
let offset_mv_meas = 1000 * offset_v
echo "offset_mv_meas = $&offset_mv_meas"
let vid_p = v(inp_p) - v(inn_p)
meas dc offset_p_v find vid_p at=0.9
let offset_p_mv_meas = 1000 * offset_p_v
echo "offset_p_mv_meas = $&offset_p_mv_meas"
wrdata diffpair_op.txt v(inp) v(inn) v(outp) v(outn)
wrdata diffpair_op_p.txt v(inp_p) v(inn_p) v(outp_p) v(outn_p)
.endc
.end
