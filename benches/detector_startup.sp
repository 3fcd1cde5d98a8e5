power detector start-up from a supply ramp
* The supply rises from 0 to vdd in 1 us and holds for startup_hold, with no RF input; the
* bias must reach its operating point. Figures at the end: vref_v, vdet_v and supply_ua, and
* vref_drift_uv, the change of Vref over the last startup_window, which shows that it settled.
.include detector_design.sp
.include detector_startup_common.sp
.end
