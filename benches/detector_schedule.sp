* Power detector sweep schedule, included by benches/detector_sweep.sp and benches/detector_loaded.sp
* point_cycles is the length of each point in whole RF cycles, so every step of the
* amplitude falls on a zero crossing of the carrier. It is set from tau_max, the slowest time
* constant of the detector (Rout*Cf or Rb*(Cc+Cg), at ss with high R and C), to
* 10 * tau_max + 20 cycles: python -m blocks.power_detector.sizing reports tau_max = 3.85 ns
* and point_cycles = 113 (47.1 ns).
* tstep is the largest time step, 30 ps or about 14 steps an RF cycle. At 20 ps one sweep
* of the extracted detector takes 3.8 min on one core and 30 ps 2.9 min, and CI runs 18 of
* them (sweep and loaded at nine conditions). The 30 ps step was taken only after
* its figures matched a reference sweep at an 8 ps step and twice the point length, at
* tt, 27 C and ss, -40 C (doc/power_detector.rst, "Layout"); 40 ps did not. The own
* rows cut_log_error, cut_range and cut_mdp hold it to that reference at tt, 27 C.
.param point_cycles=113
.param tau_max=3.85n
.param tstep=30p
