power detector on a terminated 50 ohm line at 2.4 GHz, low-Vq redesign
* Rows loaded_log_error and loaded_mdp, on the schematic.
Rload rfin 0 50
.include detector_schedule.sp
.include detector_design.sp
.include detector_nodeset.sp
.include ../detector_sweep_common.sp
.end
