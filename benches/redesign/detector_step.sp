power detector step response, RF off to 0 dBm and back, low-Vq redesign
* Row settling, on the schematic.
.include detector_design.sp
.include detector_nodeset.sp
.include ../detector_step_common.sp
.end
