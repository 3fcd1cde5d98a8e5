power detector on a terminated 50 ohm line at 2.4 GHz
* Rows loaded_log_error and loaded_mdp of signoff/detector.limits.toml. The same sweep as
* benches/detector_sweep.sp with rfin also loaded by 50 ohm, so Pin is the power in that load.
Rload rfin 0 50
.include detector_schedule.sp
.include detector_design.sp
.include detector_nodeset.sp
.include detector_sweep_common.sp
.end
