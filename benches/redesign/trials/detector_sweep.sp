power detector response to the available power of a 50 ohm source at 2.4 GHz, redesign trials
* Rows log_error, dynamic_range, mdp and power of the trials, on the schematic.
.include detector_schedule.sp
.include ../detector_design.sp
.include ../detector_nodeset.sp
.include ../../detector_sweep_common.sp
.end
