Cases of the second review of the plan
======================================

Issue 6 lists cases found by reading the plan. Each is run here with the shortest
simulation that shows it; a case that holds is entered below.

Case 1: the square-law check is wrong by 2 in weak inversion
-------------------------------------------------------------

The plan's second check predicts the detector's low-power output from
K = gm^2 / (4 Id), that is a mean current rise of gm^2 Vm^2 / (8 Id). This holds for a
square-law device only. In weak inversion the rise is twice that. A correct bench would
then print a ratio near 2 and fail the 0.7 ... 1.4 row, and a bench that halves y would pass.

Run: ``doc/cases/squarelaw_case1.sp`` with ngspice 45, tt models, 27 C, reltol 1e-6 (one
nfet, W = 10 um, L = 0.5 um, drain at 1.8 V, 20 mV of 2.4 GHz on the gate, mean current
over 40 cycles; derivatives from DC points 5 mV apart). It printed:

=========  ======  ==========  ========================  ==================================
vbias, V   Id, uA  gm/Id, 1/V  rise / (gm^2 Vm^2/(8 Id))  rise / ((1/4) (dgm/dVgs) Vm^2)
=========  ======  ==========  ========================  ==================================
0.35       0.0116  26.2        2.26                      1.15
0.90       222     6.38        0.84                      1.00
=========  ======  ==========  ========================  ==================================

The case holds: in weak inversion the plan's form is off by about 2. The general form,
a quarter of the second derivative of Id times Vm^2, stays within the row's 0.7 ... 1.4
at both biases.

What became of it: the square-law check is not built yet (it comes with the detector
design study). The rule is written into its open row ``unbuilt:check:square_law`` in
``signoff/pending``: the check must predict the rise as (1/4) (dgm/dVgs) Vm^2, with
dgm/dVgs from small DC gate steps around the operating point, and keep the 0.7 ... 1.4
limits.
