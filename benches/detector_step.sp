power detector step response, RF off to 0 dBm and back
* Row settling of signoff/detector.limits.toml: the larger of the 10-90 % rise and the
* 90-10 % fall of y = Vdet - Vref when the 50 ohm source's available power steps from none
* to 0 dBm and back. benches/detector_post.py step measures it with numpy (settle_ns), this
* deck with meas (settle_ns_meas).
.include detector_design.sp
.include detector_nodeset.sp
.include detector_step_common.sp
.end
