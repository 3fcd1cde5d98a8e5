Power detector design study
===========================

This page keeps the budgets, trials and attempts behind the power detector's designs, each
with the run that made it. The user guide, doc/power_detector.rst, describes the designs,
their ports, how the figures are measured and where they stand.

Results on the schematic
------------------------

All figures below come from the signoff 1.6c run of ``signoff run signoff/detector.toml``
on 2026-12-21 in issue 10, on 8 cores, on the schematic. Its spec group took 13 min 14 s
while four crossing sweeps ran beside it.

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
     - 0.963 dB
     - ss, 125 C
     - 0.507 to 0.963 dB
     - met
   * - ``dynamic_range``
     - at least 18 dB
     - 22.5 dB
     - ss, 125 C
     - 22.5 to 24.5 dB
     - met
   * - ``mdp``
     - at most -18 dBm
     - -18.13 dBm
     - ss, 125 C
     - -25.99 to -18.13 dBm
     - met
   * - ``offset``
     - within 6 mV
     - 225.7 mV
     - ss, -40 C, 40 samples
     - -201.2 to +225.7 mV
     - missed
   * - ``power``
     - at most 1.0 mW
     - 0.767 mW
     - ff, 125 C
     - 0.498 to 0.767 mW
     - met
   * - ``sensitivity`` (stretch)
     - at least 30 mV/dB
     - 3.92 mV/dB
     - ff, 125 C
     - 3.92 to 7.72 mV/dB
     - missed
   * - ``settling`` (stretch)
     - at most 50 ns
     - 12.6 ns
     - ss, 27 C
     - 7.0 to 12.6 ns
     - met
   * - ``loaded_log_error`` (stretch)
     - at most 1.0 dB
     - 2.64 dB
     - ss, -40 C
     - 1.44 to 2.64 dB
     - missed
   * - ``loaded_mdp`` (stretch)
     - at most -18 dBm
     - no value
     - tt and ss, 125 C
     - -20.0 dBm at ff, 125 C, -13.0 to -13.3 dBm elsewhere
     - missed

.. list-table:: Sweep figures by condition: log error (dB), range (dB), mdp (dBm)
   :header-rows: 1

   * - process
     - -40 C
     - 27 C
     - 125 C
   * - tt
     - 0.62, 23.5, -19.11
     - 0.71, 23.4, -19.02
     - 0.88, 23.1, -18.28
   * - ss
     - 0.63, 23.5, -19.07
     - 0.72, 23.4, -18.56
     - 0.96, 22.5, -18.13
   * - ff
     - 0.55, 24.0, -19.30
     - 0.61, 23.7, -19.26
     - 0.51, 24.5, -25.99

The design meets log error, range, mdp and power at all nine conditions, with the least
margin at ss, 125 C: 0.037 dB of log error and 0.13 dB of mdp. Every point of every sweep
settled. The slope is 3.9 to 7.7 mV/dB, far from the stretch row's 30 mV/dB, because the
log-linear part is the compression of MP3 (doc/design_review.rst, row A2). With the input
also loaded by 50 ohm the gate sees half the voltage, and the loaded rows miss.

.. list-table:: Offset over 40 samples at each condition, mV
   :header-rows: 1

   * - condition
     - mean
     - sigma
     - mean plus 3 sigma
     - mean minus 3 sigma
   * - tt, -40 C
     - 11.8
     - 68.9
     - 218.5
     - -194.9
   * - tt, 125 C
     - 3.7
     - 31.2
     - 97.3
     - -90.0
   * - ss, -40 C
     - 12.2
     - 71.2
     - 225.7
     - -201.2
   * - ss, 125 C
     - 3.8
     - 34.4
     - 106.9
     - -99.4
   * - ff, -40 C
     - 11.1
     - 65.2
     - 206.8
     - -184.6
   * - ff, 125 C
     - 3.5
     - 26.7
     - 83.6
     - -76.7

The offset misses by far, as its budget says (section "Budgets"). The 240 samples are the
row's 40 at each of six conditions, and each sample starts from a supply ramp.

.. list-table:: Own rows on the schematic
   :header-rows: 1

   * - row
     - limit
     - worst
     - status
   * - ``sweep_twice_y``
     - at most 0.05 mV
     - 2.0e-6 mV
     - met
   * - ``sweep_twice_log_error``
     - at most 0.05 dB
     - 1.4e-8 dB
     - met
   * - ``squarelaw`` (tt, 27 C)
     - 0.7 to 1.4
     - 0.711
     - met
   * - ``offset_vref``, 240 samples
     - 0.82 to 1.31 V
     - 0.890 V
     - met
   * - ``offset_supply``, 240 samples
     - 108 to 553 uA
     - 193 uA
     - met
   * - ``startup_vref``
     - 0.82 to 1.31 V
     - 0.899 V
     - met
   * - ``startup_supply``
     - 108 to 553 uA
     - 209 uA
     - met
   * - ``servo_overshoot``
     - at most 15 %
     - 0.003 %
     - met

The square-law ratio is 0.711 at tt, 27 C, with 0.011 of margin. The compression near the
knee lowers it (doc/power_detector.rst, section "How the figures are measured"), and a factor of 2 would still
read 0.36 or 1.42. A reciprocal ratio, 1.41, would fail as well.

The fault ``bias_dead`` (``tests/faults/bias_dead.patch``) writes the target network's
diode source and the top of its upper resistor on vss, so the target is 0 V, the servo
drives the gate bias to its rail and starves both paths. In the same run the row
``offset_vref`` failed under it at all 240 samples (Vref 2.0 uV to 170 mV), as it must.


Budgets
-------

Offset
~~~~~~

The offset of y is Vq times the relative mismatch of the two paths' quiescent currents.
MN1 and MN1' contribute (gm/Id) A_VGS sqrt(2 / A), each mirror pair the same with its own
gm/Id and area, and Rout and Rout' 4.64 % um sqrt(2 / A). The offset row allows a mean plus
three sigma of 6 mV, so sigma must stay near 2 mV. At Vq = 1.02 V that is 0.2 % of current
mismatch in all, about 0.1 % for each of the four pairs. ``sizing.py`` prints the four
parts for any design. This design has 5.8 % for MN1 (gm/Id taken at its weak-inversion
bound of 28 per volt), 4.2 % for MP2, 2.1 % for MP3 and 1.5 % for Rout, 7.6 % in all, so
sigma = 69 to 90 mV from -40 to 125 C. The 40-sample runs measured 27 to 71 mV (section
"Results on the schematic"), less when hot, since gm/Id in weak inversion falls as 1 / T while the estimate
holds it at its bound.

Closing the budget at the same Vq would take each pair's area up by the square of its
ratio to 0.1 %, for MN1 by some 3300 times. Its gate capacitance would then take most of
the RF off the gate. The rectifier has to work in weak or moderate inversion to reach a
knee low enough for the range (below), which sets gm/Id near its largest value.

An earlier form of this page said that lowering Vq does not help, since the signal at
-18 dBm shrinks with it. That held the 2 mV of sigma against this design's 200 mV of
y(-18 dBm), a ratio of 0.01. The window rows do not need that much signal. They need
y(-18 dBm) only a few times the 6 mV allowance, so the ratio sigma(y0) / y(-18 dBm) may
be near 0.08, and at Vq near 0.1 V with larger matched areas the offset row can be met.
Section "Redesign for the offset" gives that budget and the design built on it.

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
-24.5 dBm at tt, 27 C, with compression starting before the mean current doubles, and a
compression that starts sooner when hot. In this design the compression is MP3 leaving
saturation as Vdet rises, and the rising target brings Vdet nearer to VDD when hot.


Design study
------------

Each row below is one design run through the project's sweep bench on the schematic at the
nine conditions, with ``signoff sim signoff/detector.toml sweep --schematic`` on a copy of
the project whose sizing targets were changed as listed, on 2026-12-20. The first line is
the design of part 1, whose servo held Vq at a third of VDD with a resistor divider. The
targets of the designs with such a divider are kept in ``STUDY`` of
``blocks/power_detector/sizing.py`` as of commit e915a0a. "Short" designs keep Rout Cf near
3 ns, so a point is 113 cycles.

.. list-table:: Attempts on the range rows with a fixed target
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
cold one with it, and the spread between -40 and 125 C stays. What closes the rows is a
target that rises with temperature. Three trials of such a target ran as edited copies of
the netlist of the short design with MN1 24 um, through the same sweep bench, each with a
pfet diode on a res_xhigh_po load and a resistor blend of VDD and the diode's node in place
of the divider. Their lines are in ``blocks/power_detector/target_trials.spice``.

.. list-table:: Trials of a target that rises with temperature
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

Trial D met the log error, range and mdp at all nine conditions, with little margin at ss,
125 C, and it became the design. The sizing code now sizes its target network (section
"Servo target"), with the target at 27 C as Vq. Four steps turned the trial into the
design, each run again at the nine conditions on 2026-12-20.

.. list-table:: From trial D to the design
   :header-rows: 1

   * - step
     - why
     - result
   * - the target network in units of at most 120 um, sized by the hand model
     - a drawable network, sized from the targets
     - with mirror units of 0.5 um (sized at the new Vq): 1.44 dB and -16.4 dBm at ss,
       125 C. With the trial's 0.44 um units again (gm/Id of MP2 3.1 per volt): 0.977 dB
       and -18.09 dBm at ss, 125 C
   * - the servo's pair made pfet_01v8_lvt, its tail 4 uA
     - the standard pair's tail had collapsed (doc/design_review.rst, row A3)
     - the servo settles, but up to 5 points of a sweep are unsettled: at each step of
       the RF amplitude vbias dips by about 0.1 mV, the replica's gain makes that a 1 mV
       dip of Vref, and the loop brings it back within the point. Range 18.55 dB at ss,
       27 C
   * - Cbyp 10 pF
     - a smaller dip
     - no unsettled point, range 22.5 dB or more
   * - tail 8 uA, tail mirror 20/1 um, pair 20/1 um
     - start-up within 1.8 us with the larger Cbyp, and the tail in saturation at every
       condition
     - the design (doc/power_detector.rst, section "Results after extraction")

The trial also read 0.685 on the own row ``squarelaw``, whose points then reached -24 dBm,
at the design's knee. The check now takes the two lowest points only (doc/power_detector.rst,
section "How the figures are measured"). Its sweep needed vtarget and the diode's node in the nodeset to
find the intended operating point at 27 C, and every bench now names them. The change of
the bias law and the added devices went, as first drawn, to a reviewer as an architecture
change, and its findings are A1 to A5 of doc/design_review.rst. The steps after it (the
low-threshold pair, the larger Cbyp and tail) were not put to a second review.

Before the mirror pair had a drawing of its own, every transistor row of the library drew
finger pairs that share a drain. A unit of two fingers is at least 0.84 um wide,
so the same W/L as the 0.44 by 0.5 um unit takes a channel of about 1 um. A trial with
units of 0.88 by 1.0 um (``l_diode_um`` of 1.0), run through the same sweep bench at the
nine conditions on 2026-12-21, gives log error 5.30 dB, mdp -14.05 dBm and range
18.4 dB at ff, 125 C, and meets the rows at the other eight conditions (log error from
0.66 dB). Three more trials kept the channel short and let W/L grow instead, each with
``gm_id_diode`` and ``l_diode_um`` set so that a unit is two fingers of at least 0.42 um,
through the same bench on 2026-12-21.

.. list-table:: Trials of mirror units that two fingers can draw
   :header-rows: 1

   * - unit, W by L
     - worst log error
     - worst mdp
     - conditions missed
   * - 0.88 by 1.0 um
     - 5.30 dB, ff, 125 C
     - -14.05 dBm, ff, 125 C
     - 1 of 9
   * - 0.875 by 0.5 um
     - 1.82 dB, ff, 125 C
     - -16.20 dBm, ff, 27 C
     - 9 of 9
   * - 0.84 by 0.7 um
     - 1.72 dB, ss, 125 C
     - -15.47 dBm, tt, 125 C
     - 9 of 9
   * - 0.84 by 0.6 um
     - 1.80 dB, tt, 125 C
     - -15.21 dBm, ff, 125 C
     - 9 of 9

The compression of MP3 depends on its channel length as well as on W/L, and only the
narrow unit of 0.44 by 0.5 um meets the rows on the schematic. The layout therefore keeps
that unit and draws it as a single finger, in rows where unlike drains face each other
across isolation fingers (doc/primitives.rst, "Mirror pair"; doc/power_detector.rst, section "Layout").

The offset row stays out of reach in every design, for the reason of its budget. Three
designs ran the offset bench as attempts, 40 samples at tt, ss and ff, each at -40 and
125 C, with ``signoff sim signoff/detector.toml offset --schematic`` on 2026-12-20.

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
stays open with its best figure, 83.1 mV. The design itself gives 225.7 mV (section
"Results on the schematic").

The specification's offset row is in the locked limits file, so its ``[[spec]]`` cannot
take the three records as ``out_of_reach``: signoff refuses a second ``[[spec]]`` of the
same name in ``signoff/detector.toml`` ("needs a name of its own"). The records stand here
and in the row's reason in ``signoff/pending``.


Design study after extraction
-----------------------------

With the layout in place, each trial below changed one target of the sizing code in a copy
of the project, rebuilt the views and ran the sweep bench on the extracted netlist at the
nine conditions (``signoff sim signoff/detector.toml sweep -j 9``, signoff 1.6c, ngspice 45,
2026-12-21), and most also at the crossing ``fast_hot_low``. The starting point is the
drawn design (doc/power_detector.rst, section "Layout"): gm/Id of MP2 3.1 per volt, target rising 1.67 mV/K. None
of the trials is adopted.

.. list-table:: Trials on the extracted netlist
   :header-rows: 1

   * - change
     - worst log error
     - worst mdp
     - worst range
     - conditions missed
   * - none (the drawn design, doc/power_detector.rst, section "Layout")
     - 1.329 dB, tt, 125 C
     - -17.03 dBm, tt, 125 C
     - 21.36 dB
     - 6 of 9
   * - target rising 1.85 mV/K
     - 1.212 dB, ss, 125 C
     - -17.20 dBm, ss, 125 C
     - 21.55 dB
     - 5 of 9
   * - gm/Id of MP2 2.8 per volt (units 0.42 by 0.59 um)
     - no value at ff, 125 C; 0.09 to 0.66 dB elsewhere
     - no value at ff, 125 C
     - 15.43 dB, ff, 125 C
     - 1 of 9
   * - Vq over VDD 0.59
     - the floorplan's wiring was refused: a vss drop touched the vdd wire of the resized
       bank, and the block check stopped the build
     -
     -
     -
   * - gm/Id of MP2 2.95 per volt (units 0.42 by 0.53 um)
     - 0.854 dB, ss, 125 C
     - -18.34 dBm, tt, 27 C
     - 22.60 dB, ss, 125 C
     - none
   * - gm/Id of MP2 3.0 per volt
     - no value at ss, -40 C (two points unsettled); 0.82 to 1.04 dB elsewhere
     - -18.02 dBm, tt, 125 C
     - 17.38 dB, ss, -40 C
     - 3 of 9
   * - gm/Id 3.0 per volt, target rising 1.75 mV/K
     - no value at ss, -40 C (two points unsettled); 0.72 to 0.98 dB elsewhere
     - -18.15 dBm, ss, 125 C
     - 17.34 dB, ss, -40 C
     - 1 of 9
   * - gm/Id 3.05 per volt, target rising 1.8 mV/K
     - 1.086 dB, ss, 125 C
     - -17.41 dBm, ss, 125 C
     - 22.13 dB, ss, 125 C
     - 2 of 9

A lower gm/Id of MP2 means a larger Vsg for the same current, which lowers MN1's drain and
pulls MN1 toward triode sooner as the drive grows. That restores the compression that the
extracted mirror node had delayed. At 2.8 per volt it goes too far at ff, 125 C: y is
only 8 mV at -18 dBm and 57 mV at 0 dBm, the 6 mV allowed for offset brings the window's
line to zero, and no window of 18 dB is left. The rising target alone moves the hot
conditions the right way but leaves 27 C where it was.

At 2.95 per volt every sweep row holds at the nine conditions, but the design was not
taken, for two findings of further runs of that trial on 2026-12-21:

- The own row ``squarelaw`` reads 0.684 at tt, 27 C on the extracted netlist (0.674 on the
  schematic), under its 0.7. The earlier compression already bends the points at -30 and
  -29 dBm. The row met before and may not be loosened.
- At the crossing ``fast_hot_low`` (``make crossings-detector``) the output collapses as it
  did at 2.8 per volt: no log error, no mdp and a range of 15.4 dB. ``fast_mos_slow_rc``
  reads 1.27 dB and -17.14 dBm; the other two crossings meet every row.

The trials between show the same trade. The square-law ratio at tt, 27 C falls with gm/Id
of MP2: 0.719 at 3.1, 0.707 at 3.05 (with the target rising 1.8 mV/K), 0.697 at 3.0 and
0.684 at 2.95, against its lower bound of 0.7. At ``fast_hot_low`` the trial of 3.0 per
volt reads 1.90 dB and -16.25 dBm, that of 3.0 with 1.75 mV/K 3.51 dB and -14.31 dBm, and
that of 3.05 with 1.8 mV/K 0.970 dB and -18.10 dBm, which meets the crossing's rows. That
last trial misses only at ss and tt, 125 C, by 0.09 dB of log error and 0.6 dB of mdp. At 3.0 per volt two points of the sweep at ss, -40 C fail the settled test, so
that condition has no log error. A retune that closes the rows has to keep the low-power
points on the square law and the hot, low-supply crossing alive. That is left open.


The low-Vq redesign
-------------------

These are the budget, window and trials of the redesign of doc/power_detector.rst, section
"Redesign for the offset". Every figure comes from the schematic with signoff 1.6c and
ngspice 45 on 2026-12-21, by the make targets that section names.

The budget in its ratio form
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset of y with no RF is Vq times sigma_rel, the relative mismatch of the two paths'
currents. The window rows need a signal y(-18 dBm) at the window's lower end that is a few
times the 6 mV allowance, not a hundred times it. Dividing the two gives the budget in a
form that no longer depends on Vq:

.. code-block:: text

   sigma(y0) / y(-18 dBm) = sigma_rel / (dI/Iq at -18 dBm)

where dI/Iq at -18 dBm is y(-18 dBm) / Vq, the rectified current's rise there. The curve
y = Y ln(1 + P / Pk) with its knee Pk at -24 dBm and y(-18 dBm) = 21 mV gives 0.55 dB of
log error, 23.6 dB of range and an mdp of -19.3 dBm through the project's measuring code
(``tekmatchcell.measure.detector.sweep_figures`` on the 36 points, every point settled).
With y(-18 dBm) = 14 mV it gives 0.70 dB and -18.5 dBm. So 3 sigma may be a fair share of
y(-18 dBm), and the ratio may be near 0.08 at the worst offset condition. The drawn
design sits at 0.15 to 0.35 (first table below). Its Vq near 1 V was chosen so that MP3
leaving saturation compresses the curve, and its matched areas are small (MN1 7.2 um^2,
mirror units 0.22 um^2, Rout 19 um^2 a side).

The tables give the budget at the six offset conditions for both designs, from ``make
redesign-split``. Each group's part is the sigma of the offset over the same 40 fixed-seed
samples with only that group's mismatch on (``mult=1e6`` on every other device, which
the kit uses only in its mismatch terms), as a share of Vq. Sample by sample, the three
parts add up to the full run's offset, within a remainder of 0.004 to 0.007 mV (sigma) in
the redesign and 0.5 to 2.2 mV in the drawn detector, so the servo, its target and Rb add
little. The column "40 samples" is the full run's sigma over Vq, and "groups together"
the root sum of the three parts. In both designs the full run reads about a fifth below
the root sum at every condition, because over these 40 seeds the groups' draws happen to
partly cancel. A netlist that draws them in another order, as a new layout will, can lose
that, so the ratio of the groups is the figure to budget with.

.. list-table:: The drawn detector's budget on the schematic
   :header-rows: 1

   * - condition
     - Vq
     - y(-18 dBm)
     - dI/Iq
     - MN1 alone
     - mirrors alone
     - Rout alone
     - groups together
     - 40 samples
     - sigma(y0)
     - ratio
     - ratio of the groups
   * - tt, -40 C
     - 0.908 V
     - 293.0 mV
     - 0.323
     - 4.61 %
     - 4.34 %
     - 1.26 %
     - 6.45 %
     - 5.22 %
     - 47.4 mV
     - 0.162
     - 0.200
   * - tt, 125 C
     - 1.183 V
     - 75.8 mV
     - 0.064
     - 1.53 %
     - 1.49 %
     - 0.77 %
     - 2.27 %
     - 1.88 %
     - 22.2 mV
     - 0.293
     - 0.354
   * - ss, -40 C
     - 0.899 V
     - 316.8 mV
     - 0.352
     - 4.72 %
     - 4.54 %
     - 1.26 %
     - 6.67 %
     - 5.40 %
     - 48.6 mV
     - 0.153
     - 0.189
   * - ss, 125 C
     - 1.175 V
     - 87.9 mV
     - 0.075
     - 1.69 %
     - 1.66 %
     - 0.81 %
     - 2.50 %
     - 2.06 %
     - 24.2 mV
     - 0.276
     - 0.335
   * - ff, -40 C
     - 0.915 V
     - 252.8 mV
     - 0.276
     - 4.43 %
     - 4.05 %
     - 1.25 %
     - 6.13 %
     - 4.97 %
     - 45.4 mV
     - 0.180
     - 0.222
   * - ff, 125 C
     - 1.189 V
     - 55.0 mV
     - 0.046
     - 1.31 %
     - 1.24 %
     - 0.73 %
     - 1.95 %
     - 1.62 %
     - 19.2 mV
     - 0.350
     - 0.420

.. list-table:: The redesign's budget on the schematic
   :header-rows: 1

   * - condition
     - Vq
     - y(-18 dBm)
     - dI/Iq
     - MN1 alone
     - mirrors alone
     - Rout alone
     - groups together
     - 40 samples
     - sigma(y0)
     - ratio
     - ratio of the groups
   * - tt, -40 C
     - 63.6 mV
     - 26.3 mV
     - 0.413
     - 1.73 %
     - 1.14 %
     - 0.33 %
     - 2.10 %
     - 1.71 %
     - 1.08 mV
     - 0.041
     - 0.051
   * - tt, 125 C
     - 77.8 mV
     - 13.4 mV
     - 0.172
     - 1.00 %
     - 0.74 %
     - 0.33 %
     - 1.29 %
     - 1.04 %
     - 0.81 mV
     - 0.060
     - 0.075
   * - ss, -40 C
     - 68.7 mV
     - 29.6 mV
     - 0.431
     - 1.75 %
     - 1.17 %
     - 0.33 %
     - 2.13 %
     - 1.73 %
     - 1.19 mV
     - 0.040
     - 0.049
   * - ss, 125 C
     - 85.1 mV
     - 15.3 mV
     - 0.180
     - 1.01 %
     - 0.76 %
     - 0.33 %
     - 1.31 %
     - 1.05 %
     - 0.90 mV
     - 0.059
     - 0.073
   * - ff, -40 C
     - 57.5 mV
     - 22.7 mV
     - 0.394
     - 1.71 %
     - 1.11 %
     - 0.33 %
     - 2.06 %
     - 1.68 %
     - 0.97 mV
     - 0.043
     - 0.052
   * - ff, 125 C
     - 69.5 mV
     - 11.3 mV
     - 0.163
     - 0.99 %
     - 0.73 %
     - 0.33 %
     - 1.27 %
     - 1.02 %
     - 0.71 mV
     - 0.063
     - 0.078

The area law of the sizing code gives 1.82 % for MN1 when cold, 1.00 % for the mirrors
and 0.28 % for Rout, against 1.71 to 1.75 %, 1.11 to 1.17 % and 0.33 % in the runs. Hot,
it gives 1.46 % for MN1 against 0.99 to 1.01 %, since MN1 is not as deep in weak inversion
as 1 / (n kT/q) assumes. The worst ratio of the groups is 0.078, at ff, 125 C, where
y(-18 dBm) is smallest, and the largest mean plus 3 sigma of the groups is 4.48 mV, at ss,
-40 C, inside the 4.5 mV kept before layout. The drawn detector's ratio of 0.19 to 0.42
would need its sigma cut by a factor of 4 to 5 to reach the ratios of the redesign.


Window of the bias
~~~~~~~~~~~~~~~~~~

The servo holds the replica's drain, so the bias is judged in the quantity it holds. Each
run below moves the drain target by a fixed step at the conditions where the curve is most
sensitive, hot and fast, with everything else the design's (``make redesign-window``,
netlists ``drain_m20`` to ``drain_p20`` of ``build/redesign/``). Each cell gives the log
error, the range and the mdp.

.. list-table:: Sweep rows with the drain target moved (0.145 V at 1.8 V for the design)
   :header-rows: 1

   * - drain target
     - tt, 125 C
     - ss, 125 C
     - ff, -40 C
     - ff, 27 C
     - ff, 125 C
   * - -20 mV
     - 0.501 dB, 22.2 dB, -19.03 dBm
     - 0.438 dB, 22.4 dB, -19.18 dBm
     - 0.365 dB, 26.5 dB, -21.48 dBm
     - 0.416 dB, 27.4 dB, -22.37 dBm
     - 0.654 dB, 21.6 dB, -18.32 dBm
   * - -10 mV
     - 0.138 dB, 24.0 dB, -20.09 dBm
     - 0.131 dB, 24.2 dB, -20.30 dBm
     - 0.497 dB, 25.5 dB, -20.45 dBm
     - 0.591 dB, 26.0 dB, -21.04 dBm
     - 0.149 dB, 23.3 dB, -19.51 dBm
   * - 0, the design
     - 0.310 dB, 25.4 dB, -21.00 dBm
     - 0.256 dB, 25.8 dB, -21.25 dBm
     - 0.631 dB, 24.7 dB, -19.67 dBm
     - 0.758 dB, 24.6 dB, -19.60 dBm
     - 0.386 dB, 25.0 dB, -20.32 dBm
   * - +10 mV
     - 0.610 dB, 26.1 dB, -21.07 dBm
     - 0.528 dB, 26.6 dB, -22.00 dBm
     - 0.771 dB, 24.2 dB, -19.20 dBm
     - 0.926 dB, 23.8 dB, -18.77 dBm
     - 0.732 dB, 26.0 dB, -21.00 dBm
   * - +20 mV
     - 0.878 dB, 24.0 dB, -19.00 dBm
     - 0.779 dB, 24.3 dB, -22.00 dBm
     - 0.920 dB, 23.6 dB, -18.59 dBm
     - 1.102 dB, 18.5 dB, -17.51 dBm, 1 unsettled
     - 1.031 dB, 23.4 dB, -18.39 dBm

Every shift from -20 to +10 mV meets every row at all five conditions. At +20 mV ff,
27 C misses with 1.102 dB and -17.51 dBm (one point unsettled), and ff, 125 C with
1.031 dB. Interpolating between +10 and +20 mV, ff, 27 C reaches 1 dB near +14 mV. At
-20 mV the nearest row is mdp at ff, 125 C, -18.32 dBm, and extending the step from
-10 mV it reaches -18 dBm near -23 mV. The window of the drain target is therefore about
-23 to +14 mV around 0.145 V.

The bias path moves the held drain by the servo pair's input offset and by the divider's
ratio. The sizing code gives 2.21 mV for one sigma from their areas (the pair's
6.4 mV um over 2 x 20 um^2, and 4.64 % um over the divider's pieces), so 3 sigma is
6.6 mV, under half of the window's nearer edge. Both paths share it, so it moves Iq and not
the offset. The sweep ran with the drain target moved by that 3 sigma each way at ss and
ff, 125 C (netlists ``bias_low`` and ``bias_high``):

.. list-table:: Sweep rows with the drain target moved by the bias path's 3 sigma
   :header-rows: 1

   * - drain target
     - ss, 125 C
     - ff, 125 C
   * - -3 sigma
     - 0.123 dB, 24.7 dB, -20.69 dBm
     - 0.138 dB, 24.0 dB, -20.01 dBm
   * - +3 sigma
     - 0.440 dB, 26.3 dB, -22.00 dBm
     - 0.622 dB, 26.0 dB, -21.00 dBm

The divider makes the target a fixed share of VDD, 0.0806, so it moves by 14.5 mV for the
0.18 V from 1.8 V to either end of the supply range, and Iq moves with the pfet's Vsg on top
of it. The sizing code carries the window (``DRAIN_WINDOW_V``) and prints how much of it
the bias path's 3 sigma and the supply's move take together: 21.1 mV, inside the 23 mV
below and outside the 14 mV above. The window was measured at 1.8 V only, and at 1.98 V,
where the target sits 14.5 mV higher, the sweep rows still hold (doc/power_detector.rst,
section "Crossings of the redesign"), so the rule is stricter there than the runs.


Trials
~~~~~~

The first sizing was the core of the schematic studies with the servo of this section: a
1:4 mirror of units 1.755 um by 2 um at 25.6 uA, Rout 713 ohm (``FIRST_SIZING`` in the
sizing code). It met every margin kept before layout, with an offset of 4.03 mV at ss,
-40 C (``make redesign-nominal`` while it was the design). Its offset split (below) showed
that the 40 fixed seeds sit low for this netlist, so three trials looked for more offset
margin. Each is a netlist of ``make views-redesign`` and ran the sweep at the nine
conditions and the offset at its six. The first sizing's figures come from ``make
redesign-nominal`` while it was the design, and ``mirrors_x2`` and ``rectifier_x1p5`` ran
with the commands of ``make redesign-trials`` at that time. All three swept with the first
sizing's 172-cycle points, which the target keeps for them through
``signoff/redesign/trials.toml`` and ``benches/redesign/trials/``; every point settled. The 1:2 mirror ran first as a trial at those points and then as the design at
its own 112-cycle points; its figures below are the design's (``make redesign-nominal``),
within 0.004 dB of the trial's.

.. list-table:: Trials on the first sizing, worst of the nine conditions
   :header-rows: 1

   * - netlist
     - what changed
     - log error
     - range
     - mdp
     - power
     - offset at ss, -40 C
   * - ``first_sizing``
     - nothing
     - 0.713 dB, ff, 27 C
     - 24.50 dB
     - -19.50 dBm
     - 0.886 mW
     - 4.03 mV
   * - ``mirrors_x2``
     - mirror units twice the area at the same W/L (2.485 um by 2.83 um), drain target
       10 mV lower
     - 0.769 dB, ff, 27 C
     - 23.42 dB
     - -19.00 dBm
     - 0.820 mW
     - 3.72 mV
   * - ``rectifier_x1p5``
     - MN1 1.5 times the area (360 um in 60 fingers), Cc 3.0 pF
     - 0.659 dB, ff, 27 C
     - 23.61 dB
     - -19.26 dBm, ff, 125 C
     - 0.902 mW
     - 3.57 mV
   * - 1:2 mirror, the design
     - M = 2 at 5/3 of the current, mirror units 2.93 um by 2 um, Rout 855 ohm, the same Vq
       and supply current
     - 0.758 dB, ff, 27 C
     - 24.60 dB
     - -19.60 dBm
     - 0.827 mW
     - 3.66 mV

The 1:2 mirror keeps every margin, lowers the offset by 0.37 mV and the power by 59 uW,
which the 1.98 V supply needs most (doc/power_detector.rst, section "Crossings of the redesign"). The larger
mirror units put mdp on its margin, and the larger MN1 raises the power. The design took
the 1:2 mirror.
