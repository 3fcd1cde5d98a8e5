power detector reference sweep: twice the point length at an 8 ps step
* The reference that the bench's schedule (benches/detector_schedule.sp) is compared with.
* signoff/reference/detector.toml runs it at tt, 27 C and ss, -40 C on the extracted netlist;
* `make reference-detector` writes its figures at tt, 27 C to benches/detector_reference.txt.
.param point_cycles=226
.param tau_max=3.85n
.param tstep=8p
.include detector_design.sp
.include detector_nodeset.sp
.include detector_sweep_common.sp
.end
