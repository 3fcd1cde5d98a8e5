The power detector
==================

``power_detector`` measures the RF power on a 2.4 GHz line for output-power monitoring. It
turns the RF amplitude at its input into a DC voltage that grows by a fixed number of
millivolts for each decibel of input power. This page describes the circuit, its ports,
how the sizing code sizes it, how each figure of the specification is measured, and where
the design stands. The design is the common-source detector of the thesis, section 3.4.3,
moved to 2.4 GHz and to SKY130.

The block exists on the schematic only. Its layout comes later, so every figure on this
page is taken on the schematic netlist.

The circuit
-----------

.. code-block:: text

   rfin --Cc--+-- rfgate                  vdd --+----------+----------+
              |                                MP2 <-+    MP3 <- x M
              Rb                                 |   |     |
              |                           mirror +---+     vdet -- Rout || Cf -- vss
   vbias -----+                           mirror -- MN1 (gate rfgate, source vss)
     |
     Cbyp to vss

   replica: MN1', MP2', MP3', Rout', Cf' with its own Rb' from vbias, its gate held to
   vss by Cc' (no RF), output vref

   servo: a pfet pair compares vref with vtarget = VDD/3 from a resistor divider and
   drives vbias through an nfet mirror load; a resistor and a pfet mirror set its tail
   current from VDD

The RF reaches the gate of the rectifying nfet MN1 through the MIM capacitor Cc. The gate
sits at vbias through Rb, so MN1 conducts a quiescent current and its mean current rises
with the RF amplitude. The pfet mirror MP2 and MP3 copies that current M times into the
filter Rout and Cf, whose voltage is Vdet. The replica is the same path with no RF, and its
output Vref is the reference. The output of the detector is y = Vdet - Vref.

The servo holds the replica's output Vref at a third of VDD. Since both gates share vbias,
the quiescent output Vq of the main path is also a third of VDD at every corner and
temperature, whatever the process does to MN1's threshold and to the sheet resistance of
Rout. The bypass capacitor keeps the RF that leaks through Rb off vbias, and the replica's
own gate resistor keeps what is left off the replica's gate.

The matched groups are the library's primitives. MN1 and MN1' are a differential pair
without its tail (ABBA). MP2, MP3, MP2' and MP3' are one array of unit devices in which
all four centroids coincide, with two units for each diode (a mirror pair). Rout and Rout'
are a resistor array, Cf and Cf' a MIM array, Rb and Rb' another resistor array. The
servo's pair, its load and its tail are a pfet differential pair and two mirrors.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - what it carries
   * - ``rfin``
     - input
     - the RF input, a high-impedance tap through Cc
   * - ``vdet``
     - output
     - the detector's output, Vq plus the rectified signal
   * - ``vref``
     - output
     - the replica's output, the reference for vdet
   * - ``vdd``
     - supply
     - 1.8 V, the only supply
   * - ``vss``
     - ground
     -

Read the detector's output as the difference of vdet and vref. Neither port may be loaded
with DC current, because Rout sets the gain.

Sizing
------

``blocks/power_detector/sizing.py`` computes every size from targets and prints its
estimates at the nine conditions::

   PYTHONPATH=.:src .venv/bin/python blocks/power_detector/sizing.py

.. list-table:: Targets of the first design
   :header-rows: 1

   * - target
     - value
     - what follows from it
   * - Vq over VDD
     - 1/3
     - the divider of the servo, and Vq = 0.6 V
   * - mirror ratio M
     - 4
     - MP3 is four times MP2
   * - Rout
     - 10 kohm
     - MN1's quiescent current Vq / (M Rout) = 15 uA
   * - Rout Cf
     - 3 ns
     - Cf = 300 fF
   * - gm/Id of MN1
     - 15 per volt
     - MN1 3.12 um wide and 0.5 um long, from the square law
   * - gm/Id of MP2
     - 3.3 per volt
     - units of 0.42 um by 0.72 um, two for each diode
   * - reactance of Cc
     - at most 50 ohm at 2.4 GHz
     - Cc = 1.33 pF
   * - Rb (Cc + Cg)
     - 0.85 Rout Cf
     - Rb = 1.90 kohm

MN1 is 0.5 um long. At its quiescent current its transit frequency is far above 2.4 GHz,
so its channel follows the RF and the mean current rise is the quasi-static one of its
DC curve.

The sizing reads a few figures of the kit. The res_xhigh_po model gives 2.07 kohm a square
at 2 um width at tt, 27 C, and 1.150 and 0.850 times that at ss with high R and ff with
low R. The cap_mim_m3_1 model gives 2 fF/um^2 on the drawn size plus 0.15 um on each side
at tt, with area factors of 1.115 (high) and 0.890 (low). The mismatch constants are the
primitives' (doc/primitives.rst, section "Sizing the examples"): A_VGS of 3.9 mV um for the nfet and
6.4 mV um for the pfet, and 4.64 % um for res_xhigh_po.

The slowest time constant tau_max is the larger of Rout Cf and Rb (Cc + Cg) at ss with
high R and C. The sizing code holds Rb (Cc + Cg) below Rout Cf, and reports tau_max and the
point length of the sweep, ten tau_max plus the 20 cycles of the measurement window.

The offset of y is Vq times the relative mismatch of the two paths' currents, summed over
MN1, the mirror pairs and Rout. The sizing code predicts it from the areas with the
constants above, and it predicts the offset with one replica pfet 10 % wider as
abs(0.1 Vq) + 3 sigma. It also gives the bounds that a working bias keeps with the RF off:
Vref within 10 % of Vq, and the supply current within half the least and one and a half
times the greatest quiescent draw that it predicts.

How the figures are measured
----------------------------

The specification's rows are in ``signoff/detector.limits.toml``, and the benches that
measure them are in ``benches/``. The same code computes every figure at every condition.
The conditions are tt, ss with high R and C, and ff with low R and C, each at -40, 27 and
125 C, at 1.8 V.

Input
  A 50 ohm source drives ``rfin`` at 2.4 GHz. Pin is the source's available power, stepped
  from -30 to +5 dBm in 1 dB steps within one transient, so the source's EMF has a peak of
  sqrt(8 x 50 ohm x Pin). The input is a high-impedance tap, so the gate sees up to the
  EMF. The ``loaded`` bench repeats the sweep with ``rfin`` also loaded by 50 ohm, as a tap
  on a terminated line, and its Pin is the power in that load. Its rows are stretch targets.

Output
  y = Vdet - Vref, each the mean over the last 20 RF cycles of a point. Every point lasts
  a whole number of RF cycles, ten tau_max plus the 20 cycles of the window. A point is
  settled when y over its last window and y over a window that ends 3 tau_max earlier
  differ by at most 0.2 % of abs(y) plus 10 uV. An unsettled point voids every window that
  holds it, and the bench prints their count.

Log error
  At a point, 20 log10(1 + abs((Videal - y) / Videal)), the thesis's equation (2-1), where
  Videal is the least-squares line of y against Pin in dBm over a window of consecutive
  points. A window qualifies when its line stays positive and every log error in it is at
  most 1 dB. Each edge of a qualifying window is moved outwards, with the line held, to
  where the log error crosses 1 dB before the next point, by linear interpolation.

``log_error_db``
  The largest log error over the fixed window -18 to 0 dBm, with the line fitted over that
  window.

``dr_db``
  The width of the widest qualifying window.

``mdp_dbm``
  The lowest lower edge of any qualifying window at least 18 dB wide. With no such window
  the bench prints no value, and the row fails.

Offset allowance
  ``log_error_db``, ``dr_db`` and ``mdp_dbm`` are each computed on y, on y + 6 mV and on
  y - 6 mV, and the worst of the three is reported. They hold for every part that meets
  the offset row.

``power_mw``
  The largest supply power over the sweep, VDD times the mean supply current of a point.

``offset_mv``
  Vdet - Vref with the RF source off, in each of 40 fixed-seed mismatch samples, judged as
  the mean plus and minus three sigma. Each sample starts from a supply ramp. The bench also
  prints Vref and the supply current, and two own rows hold them inside the sizing code's
  bounds, since a dead bias reads as a perfect offset.

``slope_mv_per_db``
  The slope of the line of the -18 to 0 dBm window.

``settle_ns``
  The RF switches from off to 0 dBm and back. The figure is the larger of the 10 to 90 %
  rise and the 90 to 10 % fall of y.

Every sweep figure is measured twice. ngspice computes it in the deck's control block and
prints ``NAME_meas``, and ``benches/detector_post.py`` computes it with numpy from the
vectors that the deck writes, with ``tekmatchcell.measure.detector``, and prints ``NAME``.
The locked rows read the numpy figures. Two own rows hold the largest point-by-point
difference of the two paths, 0.05 mV on y and 0.05 dB on the log error.

A third own row checks the low-power end against the SDLA paper's equation (5),
V_O = (1/2) R_L K (1 - G)^2 V_m^2 with G = 0 for the common-source rectifier. K is taken so
that the mean current rise is (1/4) (dgm/dVgs) V_m^2, with dgm/dVgs from small DC gate
steps of a copy of MN1 at MN1's own operating point, V_m the simulated gate amplitude, and
M Rout taken as Vq over MN1's quiescent current. The bench prints ``squarelaw_ratio``, the
measured y over the predicted one at Pin up to -24 dBm, held within 0.7 to 1.4 at tt. A
factor of 2 or a swapped sense fails it. (The form gm^2 / (4 Id) for K holds in strong
inversion only, and is off by 2 in weak inversion; doc/design_review.rst, row S1.)

A ``startup`` bench ramps VDD from 0 V at each corner with the RF off, and two own rows hold
Vref and the supply current at its end inside the same bounds.

Results of the first design
---------------------------

All figures below come from the signoff 1.6c run of ``signoff run signoff/detector.toml``
on 2026-12-20 in issue 9, on 8 cores, on the schematic. The run took 4 min 46 s.

.. list-table:: Locked rows on the schematic, at the nine conditions
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - span
     - status
   * - ``log_error``
     - at most 1.0 dB
     - 6.02 dB
     - ff, 125 C
     - 0.36 to 6.02 dB
     - missed
   * - ``dynamic_range``
     - at least 18 dB
     - 21.2 dB
     - tt, 125 C
     - 21.2 to 25.5 dB
     - met
   * - ``mdp``
     - at most -18 dBm
     - -17.1 dBm
     - ff, 125 C
     - -20.5 to -17.1 dBm
     - missed
   * - ``offset``
     - within 6 mV
     - 163.7 mV
     - ss, -40 C, 40 samples
     - -150.0 to +163.7 mV
     - missed
   * - ``power``
     - at most 1.0 mW
     - 0.481 mW
     - ff, 125 C
     - 0.357 to 0.481 mW
     - met
   * - ``sensitivity`` (stretch)
     - at least 30 mV/dB
     - 15.8 mV/dB
     - ff, -40 C
     - 15.8 to 23.2 mV/dB
     - missed
   * - ``settling`` (stretch)
     - at most 50 ns
     - 10.2 ns
     - ss, -40 C
     - 6.0 to 10.2 ns
     - met
   * - ``loaded_log_error``, ``loaded_mdp`` (stretch)
     - as the binding rows
     - no value
     - every condition
     -
     - missed

.. list-table:: Log error by condition, dB
   :header-rows: 1

   * - process
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 0.59
     - 0.88
     - 4.85
   * - ss
     - 0.63
     - 0.75
     - 3.72
   * - ff
     - 0.36
     - 1.27
     - 6.02

The first design meets its range and power everywhere, and its log error and mdp when
cold. It fails when hot. At 125 C the knee of the curve moves about 2 dB up in power, the
square-law part reaches into the fixed window, and the line of -18 to 0 dBm no longer
fits its low end. With the input also loaded by 50 ohm the gate sees half the voltage, the
line of y - 6 mV falls below zero at -18 dBm, and the loaded rows get no value.

The offset misses by far. Sigma over the 40 samples is 41 to 52 mV, against the 48 mV that
the sizing code predicts from the areas: MN1 contributes 6.6 % of relative current
mismatch, MP2 3.8 %, MP3 1.9 % and Rout 1.5 %, times Vq = 0.6 V. Meeting the row needs a
sigma near 2 mV, so the matched areas would have to grow by about 600 times at the same
Vq. The design study of the next issue starts from this budget.

.. list-table:: Own rows on the schematic
   :header-rows: 1

   * - row
     - limit
     - worst
     - status
   * - ``sweep_twice_y``
     - at most 0.05 mV
     - 2.1e-6 mV
     - met
   * - ``sweep_twice_log_error``
     - at most 0.05 dB
     - 1.4e-10 dB
     - met
   * - ``squarelaw`` (tt, 27 C)
     - 0.7 to 1.4
     - 0.869
     - met
   * - ``offset_vref``, 240 samples
     - 0.54 to 0.66 V
     - 0.588 V
     - met
   * - ``offset_supply``, 240 samples
     - 71.9 to 288 uA
     - 127 uA
     - met
   * - ``startup_vref``
     - 0.54 to 0.66 V
     - 0.599 V
     - met
   * - ``startup_supply``
     - 71.9 to 288 uA
     - 142 uA
     - met

The square-law ratio is 0.87 rather than 1. The same method gives 1.00 on a lone nfet of
MN1's size with its drain held, so the rest comes from the circuit, where MN1's drain moves
with the mirror node. A reciprocal ratio, 1.15, would still pass the row's limits, so the
row catches a factor of 2 or a swapped sign but not an inverted ratio.

The fault ``bias_dead`` (``tests/faults/bias_dead.patch``) shorts the top of the servo's
divider, so the servo drives the gate bias to its rail and starves both paths. In the same
run the row ``offset_vref`` failed under it, as it must.

The servo loop
--------------

The servo is a feedback loop through the replica path, so its stability has to hold at
every corner. The ``servo`` bench ramps VDD up with the RF off, lets the loop settle for
3 us, then steps VDD up by 20 mV. The divider moves the target by a third of the step, and
the loop moves Vref after it. The bench prints the overshoot of Vref past its final change,
the time until Vref stays within 2 % of that change, and the change itself, each by
ngspice and by numpy. It probes Vref alone, so the same deck runs on the extracted netlist.

For a loop of two poles a phase margin of 45 degrees gives 23 % overshoot. The supply step
also reaches Vref outside the loop, by up to a third of its change within a nanosecond,
and the loop undoes that part, so the own row ``servo_overshoot`` holds the overshoot at
15 %. This mapping is an estimate; the loop was not broken for an AC measurement.

.. list-table:: Servo step at the nine conditions, schematic of the first design
   :header-rows: 1

   * - process
     - overshoot, %, -40 / 27 / 125 C
     - settling, ns, -40 / 27 / 125 C
   * - tt
     - 0.66 / 0 / 0
     - 22.1 / 50.8 / 77.1
   * - ss
     - 0.29 / 0 / 0
     - 30.2 / 63.8 / 96.4
   * - ff
     - 1.83 / 0 / 0
     - 14.3 / 39.0 / 61.0

These figures come from ``signoff sim signoff/detector.toml servo --schematic --at
temp=-40,27,125`` on 2026-12-20. The loop is well damped everywhere: it overshoots slightly
when cold and settles without overshoot when warm, slowest at ss, 125 C. Vref changes by
6.68 to 6.71 mV against the divider's 6.67 mV. Start-up from a VDD ramp is covered by the
``startup`` bench and its two own rows.

Budgets
-------

Offset
~~~~~~

The offset of y is Vq times the relative mismatch of the two paths' quiescent currents.
MN1 and MN1' contribute (gm/Id) A_VGS sqrt(2 / A), each mirror pair the same with its own
gm/Id and area, and Rout and Rout' 4.64 % um sqrt(2 / A). The offset row allows a mean plus
three sigma of 6 mV, so sigma must stay near 2 mV. At Vq = 0.6 V that is 0.33 % of current
mismatch in all, about 0.17 % for each of the four pairs. ``sizing.py`` prints the four
parts for any design. The first design has 6.6, 3.8, 1.9 and 1.5 %, 8.0 % in all, so
sigma = 48 mV, and the 40-sample runs measured 41 to 52 mV.

Closing the budget at the same Vq would take each pair's area up by the square of its
ratio to 0.17 %. For MN1 that is about 1500 times, near 2400 um^2 of gate at L = 0.5 um,
whose capacitance of some 20 pF would take most of the RF off the gate. The rectifier has
to work in weak or moderate inversion to reach a knee low enough for the range (below),
which sets gm/Id near its largest value. Lowering Vq does not help either, since the
signal at -18 dBm shrinks with it: for a rectifier that is linear around its operating
point, sigma(y) over y at an amplitude Vm is at least 4 nUT sigma(VT) / Vm^2.

Range
~~~~~

``blocks/power_detector/range_budget.py`` runs an ideal curve y = Y ln(1 + P / Pk), square
law below the knee Pk and log-linear above it, through the same measurement code with the
6 mV allowance. Its run gave these log errors over the fixed window.

.. list-table:: Log error of the fixed window against the knee, dB
   :header-rows: 1

   * - knee, dBm
     - 8 mV/dB
     - 15 mV/dB
     - 30 mV/dB
   * - -24
     - 0.44
     - 0.42
     - 0.40
   * - -22
     - 0.86
     - 0.80
     - 0.77
   * - -21
     - 1.22
     - 1.11
     - 1.06
   * - -20
     - 1.74
     - 1.56
     - 1.48

The window holds only when the knee lies at or below -22 dBm at every condition, whatever
the slope. A weak-inversion rectifier reaches a mean current rise equal to its quiescent
current at a gate amplitude near 2 n UT, about -19 dBm at 27 C, and the knee moves about
2.5 dB up at 125 C and 1.5 dB down at -40 C. The curve therefore needs a knee near
-24.5 dBm at tt, 27 C, with compression starting before the mean current doubles.

Design study
------------

Each row below is one design run through the project's sweep bench on the schematic at the
nine conditions, with ``signoff sim signoff/detector.toml sweep --schematic`` on a copy of
the project whose sizing targets were changed as listed, on 2026-12-20. The targets of
each design are kept in ``STUDY`` of ``blocks/power_detector/sizing.py``. The first line is
the committed design. "Short" designs keep Rout Cf near 3 ns, so a point is 113 cycles.

.. list-table:: Attempts on the range rows
   :header-rows: 1

   * - design
     - change from the first design
     - worst log error
     - worst mdp
     - slope
   * - first
     - none (Vq 0.6 V, MN1 3.12/0.5 um)
     - 6.02 dB, ff, 125 C
     - -17.1 dBm, ff, 125 C
     - 15.8 to 23.2 mV/dB
   * - short, Vq 0.9 V
     - Vq = VDD/2, MN1 20/0.3 um in 8 fingers, Cc 0.5 pF, Cbyp 4 pF
     - 2.01 dB, tt, 125 C
     - -15.2 dBm, tt, 125 C
     - 8.4 to 11.5 mV/dB
   * - short, MN1 24 um
     - as above with MN1 24/0.3 um
     - 2.01 dB, tt, 125 C
     - -15.2 dBm, tt, 125 C
     - 8.0 to 11.4 mV/dB
   * - short, Vq 1.0 V
     - Vq = 5/9 VDD, MN1 26.6/0.3 um
     - 1.80 dB, tt, 125 C
     - -15.4 dBm, tt, 125 C
     - 6.7 to 9.4 mV/dB
   * - short, Cbyp 10 pF
     - MN1 24 um, Cbyp 10 pF
     - 2.01 dB, tt, 125 C
     - -15.2 dBm, tt, 125 C
     - 7.8 to 11.5 mV/dB
   * - long, Rout Cf 12 ns
     - MN1 24 um, Cf 1.2 pF and Rb 17.5 kohm (tau_max 15.4 ns, 390 cycles a point)
     - 2.00 dB, tt, 125 C
     - -15.2 dBm, tt, 125 C
     - 7.5 to 11.3 mV/dB

A scan made with a separate harness outside the project reported 0.10 to 0.84 dB of log
error at eight conditions for a design close to the long one (Rb 20 kohm). The project's
bench does not reproduce it: the long design above gives 1.1 to 2.0 dB at 27 and 125 C.
The cause of the difference was not found, so that scan's figures are not used here.

Every short design meets the range when cold and misses it hot, as the range budget
predicts: at 125 C the knee sits near -15 dBm. A bigger bypass made no difference, so RF
leaking onto vbias is not what limits them. Raising Vq moves the hot knee down but the
cold one with it, and the spread between -40 and 125 C stays. What would close the rows is
a servo target that rises with temperature. That is a change of the bias law, a new device
in the bias, and needs the review of an architecture change before it enters the design.
Three trials of such a target ran as edited copies of the netlist of the short design with
MN1 24 um, through the same sweep bench, on 2026-12-20. Each replaces the divider with a
pfet diode on a res_xhigh_po load and a resistor blend of VDD and the diode's node. Their
lines are in ``blocks/power_detector/target_trials.spice``.

.. list-table:: Trials of a target that rises with temperature (not in the design)
   :header-rows: 1

   * - trial
     - target at tt, -40 / 27 / 125 C
     - worst log error
     - worst mdp
   * - A, +1.2 mV/K
     - 0.82 / 0.90 / 1.02 V
     - 1.61 dB, tt, 125 C
     - -16.2 dBm, tt, 125 C
   * - B, +1.2 mV/K, 80 mV higher
     - 0.91 / 0.98 / 1.10 V
     - 1.34 dB, tt and ss, 125 C
     - -17.0 dBm, ss, 125 C
   * - D, +1.7 mV/K
     - 0.91 / 1.02 / 1.18 V
     - 0.97 dB, ss, 125 C
     - -18.1 dBm, ss, 125 C

Trial D meets the log error, range and mdp at all nine conditions, with little margin at
ss, 125 C. It is not adopted yet for four reasons. Part of its hot pass comes from the
output compressing (its slope falls to 4 to 5 mV/dB at 125 C, against about 8 when cold).
Its square-law ratio at tt, 27 C falls to 0.685, under the own row's 0.7. The sweep bench's
operating point finds a false solution at 27 C unless its nodeset also names the new
nodes. And it needs the review of an architecture change, the crossings and the offset
runs. These are the next steps of the study.

The offset row stays out of reach in every design above, for the reason of its budget. The
sizing code's estimate for the short designs is 70 to 74 mV of sigma. Three designs ran
the offset bench, 40 samples at tt, ss and ff, each at -40 and 125 C, with ``signoff sim
signoff/detector.toml offset --schematic`` on 2026-12-20.

.. list-table:: Attempts on the offset row
   :header-rows: 1

   * - design
     - matched areas
     - predicted sigma
     - worst mean plus or minus 3 sigma
   * - first
     - MN1 1.56 um^2, MP2 0.60 um^2, Rout 19.3 um^2
     - 48 mV
     - 163.7 mV, ss, -40 C
   * - short, MN1 24 um, Vq 0.9 V
     - MN1 7.2 um^2
     - 70 mV
     - 225.0 mV, ss, -40 C
   * - large areas, Vq 0.6 V
     - MN1 25 um^2 (L 2 um), MP2 four times
     - 15 mV
     - 83.1 mV, ss, -40 C

The third design is an offset trial only. MN1's channel of 2 um is far too long to follow
2.4 GHz, which a quasi-static simulation does not show, and its sweep misses the range rows
at eight of the nine conditions (range 12.2 to 20.0 dB). Even so it leaves Rout's 1.5 % of
mismatch, 9 mV of sigma on its own at Vq = 0.6 V. The row needs about 2 mV. Closing it
would take matched areas that load the RF input more than the range can afford, so the row
stays open with its best figure.

Crossings
---------

The sweep ran once at each supply crossing on the schematic of the committed first design,
with ``make crossings-detector`` (``signoff sim signoff/crossings/detector.toml sweep
--schematic --corner CROSSING --at temp=T``), signoff 1.6c, 2026-12-20. The corners are
those of the primitives' page (doc/primitives.rst, section "Crossings").

.. list-table:: First design at the crossings
   :header-rows: 1

   * - crossing
     - log error
     - range
     - mdp
     - power
     - slope
     - square-law ratio
   * - ``slow_cold_low``
     - no value
     - 15.4 dB
     - no value
     - 0.247 mW
     - 9.3 mV/dB
     - 0.40
   * - ``fast_hot_low``
     - 11.3 dB
     - 18.3 dB
     - -13.3 dBm
     - 0.363 mW
     - 12.9 mV/dB
     - 0.80
   * - ``slow_mos_fast_rc``
     - no value
     - 16.3 dB
     - no value
     - 0.419 mW
     - 10.3 mV/dB
     - 0.59
   * - ``fast_mos_slow_rc``
     - 1.30 dB
     - 17.1 dB
     - no value
     - 0.395 mW
     - 31.7 mV/dB
     - 0.93

The first design misses the range rows at every crossing. "No value" means that the line
of y - 6 mV falls below zero inside the window, or that no window of 18 dB qualifies. The
misses stand in ``signoff/pending`` under ``unbuilt:run:crossings_power_detector`` until a
design that closes the nine conditions runs here too.

What is still open
------------------

Every locked row is judged on the schematic. The misses above stand in
``signoff/pending`` as ``detector:spec:log_error/schematic``, ``detector:spec:mdp/schematic``
and ``detector:spec:offset/schematic``. The locked rows themselves stay open until the
detector is laid out and extracted. signoff also fails the layout item of each own row
while the cell has no layout, so those items are listed as ``tool:`` rows until the layout
exists, and their schematic items keep gating CI. The crossings, the layout, its faults and
the replica fault are not built yet.
