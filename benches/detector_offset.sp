power detector offset with no RF input
* Row offset of signoff/detector.limits.toml: Vdet - Vref with no RF input, one mismatch
* sample a run, and vref_v and supply_ua, which show that the sample is biased (a dead bias
* reads as no offset). benches/detector_post.py offset measures the offset again with numpy
* on the wrdata table.
.include detector_design.sp
.include detector_offset_common.sp
.end
