* Power detector offset bench, shared by the offset decks of both designs
* The state is the end of a transient from a supply ramp, not a DC solution: from a nodeset,
* Newton's method found solutions hundreds of volts below ground in some mismatch samples,
* and with a dead servo it overflowed in the resistor models, which voids the run. A sample
* that does not start up reads as unbiased. offset_drift_uv, the change of the offset over
* the last drift_window, shows that the bias has settled.

.csparam t_start={t_start} drift_window={drift_window}
Vsupply vdd 0 dc {vdd} pwl(0 0 100n {vdd})
Vsource emf 0 0
Rsource emf rfin 50
Xdut rfin vdet vref vdd 0 power_detector
.control
set num_threads=1
option reltol=1e-4
save v(vdet) v(vref) i(Vsupply)
tran 1n $&t_start 0 10n
let last = length(time) - 1
let offset = v(vdet) - v(vref)
let before = t_start - drift_window
meas tran offset_before find offset at=$&before
let offset_mv_meas = 1000 * offset[last]
let offset_drift_uv = 1e6 * abs(offset[last] - offset_before)
let vref_v = v(vref)[last]
let supply_ua = -1e6 * i(Vsupply)[last]
print offset_mv_meas offset_drift_uv vref_v supply_ua
wrdata detector_offset.txt v(vdet) v(vref)
.endc
