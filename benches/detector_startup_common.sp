* Power detector start-up bench, shared by the start-up decks of both designs
.param startup_ramp=1u startup_stop={startup_ramp + startup_hold}
.csparam startup_stop={startup_stop} startup_window={startup_window}
Vsupply vdd 0 pwl(0 0 {startup_ramp} {vdd})
Vsource emf 0 0
Rsource emf rfin 50
Xdut rfin vdet vref vdd 0 power_detector
.control
set num_threads=1
option reltol=1e-4
save v(vdet) v(vref) i(Vsupply)
tran 1n $&startup_stop 0 10n
let last = length(time) - 1
let before = startup_stop - startup_window
meas tran vref_before find v(vref) at=$&before
let vref_v = v(vref)[last]
let vdet_v = v(vdet)[last]
let supply_ua = -1e6 * i(Vsupply)[last]
let vref_drift_uv = 1e6 * abs(vref_v - vref_before)
print vref_v vdet_v supply_ua vref_drift_uv
.endc
