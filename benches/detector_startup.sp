power detector start-up from a supply ramp
* The supply rises from 0 to vdd in 1 us and holds for 4 us, with no RF input; the bias must
* reach its operating point. Figures at the end: vref_v, vdet_v and supply_ua, and
* vref_drift_uv, the change of Vref over the last microsecond, which shows that it settled.
Vsupply vdd 0 pwl(0 0 1u {vdd})
Vsource emf 0 0
Rsource emf rfin 50
Xdut rfin vdet vref vdd 0 power_detector
.control
set num_threads=1
option reltol=1e-4
save v(vdet) v(vref) i(Vsupply)
tran 1n 5u 0 10n
let last = length(time) - 1
meas tran vref_before find v(vref) at=4u
let vref_v = v(vref)[last]
let vdet_v = v(vdet)[last]
let supply_ua = -1e6 * i(Vsupply)[last]
let vref_drift_uv = 1e6 * abs(vref_v - vref_before)
print vref_v vdet_v supply_ua vref_drift_uv
.endc
.end
