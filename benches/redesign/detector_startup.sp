power detector start-up from a supply ramp, low-Vq redesign
* Rows startup_vref, startup_supply and startup_drift of signoff/redesign/detector.toml.
.include detector_design.sp
.include ../detector_startup_common.sp
.end
