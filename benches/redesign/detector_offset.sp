power detector offset with no RF input, low-Vq redesign
* Rows offset, offset_vref_*, offset_supply and offset_drift, on the schematic.
.include detector_design.sp
.include ../detector_offset_common.sp
.end
