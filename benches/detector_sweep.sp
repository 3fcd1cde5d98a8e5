power detector response to the available power of a 50 ohm source at 2.4 GHz
* Rows log_error, dynamic_range, mdp, power and sensitivity of signoff/detector.limits.toml,
* and the project's rows of the two measuring paths and of the square law.
.include detector_schedule.sp
.include detector_design.sp
.include detector_nodeset.sp
.include detector_sweep_common.sp
.end
