* Power detector sweep schedule of the redesign's trials, included by their sweep deck
* The trials keep the first sizing's schedule: python -m blocks.power_detector.sizing gave
* it tau_max = 6.31 ns and point_cycles = 172, and every point of the trials' sweeps
* settled at that length.
.param point_cycles=172
.param tau_max=6.31n
.param tstep=30p
