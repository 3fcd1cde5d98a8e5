* Power detector sweep schedule of the low-Vq redesign, included by its sweep and loaded decks
* point_cycles is set from tau_max, the slowest of Rout Cf, Rb (Cc + Cg) and the mirror
* node's C over MP2's gm at ss with high R and C, to 10 * tau_max + 20 cycles:
* python -m blocks.power_detector.sizing reports tau_max = 3.79 ns and point_cycles = 112.
* tstep is the drawn detector's, 30 ps (benches/detector_schedule.sp).
.param point_cycles=112
.param tau_max=3.79n
.param tstep=30p
