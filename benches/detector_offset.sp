power detector offset with no RF input
* Row offset of signoff/detector.limits.toml: Vdet - Vref with no RF input, one mismatch
* sample a run, and vref_v and supply_ua, which show that the sample is biased (a dead bias
* reads as no offset). benches/detector_post.py offset measures the offset again with numpy
* on the wrdata table.
* The state is the end of a transient from a supply ramp, not a DC solution: from a nodeset,
* Newton's method found solutions hundreds of volts below ground in some mismatch samples,
* and with a dead servo it overflowed in the resistor models, which voids the run. A sample
* that does not start up reads as unbiased. offset_drift_uv, the change of the offset over
* the last 500 ns, shows that the bias has settled.
Vsupply vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Vsource emf 0 0
Rsource emf rfin 50
Xdut rfin vdet vref vdd 0 power_detector
.control
set num_threads=1
option reltol=1e-4
save v(vdet) v(vref) i(Vsupply)
tran 1n 3u 0 10n
let last = length(time) - 1
let offset = v(vdet) - v(vref)
meas tran offset_before find offset at=2.5u
let offset_mv_meas = 1000 * offset[last]
let offset_drift_uv = 1e6 * abs(offset[last] - offset_before)
let vref_v = v(vref)[last]
let supply_ua = -1e6 * i(Vsupply)[last]
print offset_mv_meas offset_drift_uv vref_v supply_ua
wrdata detector_offset.txt v(vdet) v(vref)
.endc
.end
