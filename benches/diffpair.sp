diff pair input-referred systematic offset with equal loads
* Row diffpair_offset and the project's row diffpair_twice (doc/primitives.rst).
* A controlled source closes a loop from the outputs back to inp and nulls outp - outn;
* the input difference that it needs is the offset. benches/diffpair_post.py measures it
* again with numpy on the wrdata table.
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
