Design review findings
======================

The plan of tekmatchcell was reviewed in three rounds while its first release was being
planned and built. The first round hunted faults of ordinary operation (ids O1 to O5), of limits,
errors and mode changes (E1 to E5), and of budgets (B1 to B5). The second round gave one
case (S1), and the third read the changes of the second (R1 to R5). The table gives, for
each finding, its failing case, its severity, the fix or the reason for none, and what
covers it now. Where the part is not built yet, the last column names its open row in
``signoff/pending``. The failing cases come from short trial runs made for the review, not
from the project's designs, except where the last column names a project run.

A fourth review read one architecture change of the detector, the servo target that rises
with temperature (doc/power_detector.rst, "Servo target"), and gave A1 to A5. It ran its own
decks on the schematic of that change as first drawn, with the standard pfet pair in the
servo and mirror units of 0.5 um. The fixes came after it, and the last column names the
runs that cover them.

Two more reviews were made while the first drawn detector stood at an offset of about
150 mV. The first read the detector's offset and gave T1 to T8. Its four studies tested
the verdict that the offset row is out of reach, the low supply and the target reference.
They ran the project's own benches on edited copies of the schematic, and their figures are
examples of each failing case. The trial cores keep the studies' names. C15 is the core
resized to Vq near 0.1 V with an ideal current target, C12 and C14 are earlier trials on
the way to it, and C17P10 is C15's core with a servo that holds the replica's MN1 drain at
0.145 V. The second review was made by one reviewer with no part in the change that the
first brought. It read that change, ran C15 at a few more points and gave U1 to U5. It
also found the replica fault caught at every condition, with 7.3 to 11.7 mV of shift, and
240 more offset samples on the schematic cheap at about 1 s each. The fixes are being made
in the redesign of the detector on the schematic (doc/power_detector.rst, "Redesign for
the offset"), and the last column names the runs of it that cover them.

A review of that redesign, by one reviewer with no part in it, gave A6 to A9. It ran its
own decks on the redesign's first sizing (the 1:4 mirror of doc/power_detector_study.rst,
"Trials") for headroom at 1.62 V, start-up from both supply ramps at every corner,
release from forced states, the loop's gain and phase margin, leakage at 125 C and RF
leaking into vbias at +5 dBm, and found no fault there: the loop's phase margin is 71.8 to
79.3 degrees and every run started. Its four findings below are the cases it could show.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - O1
     - A diode bias fed from VDD through 88 kohm moves VBIAS from 0.717 V (ff, 125 C) to
       0.885 V (ss, -40 C). Log error over -18 to 0 dBm is 0.66 dB at tt and 6.8 dB at
       ff, -40 C. At 0 dBm the unbypassed VBIAS drops 42 mV and moves Vref.
     - high
     - The gate bias comes from a reference that holds the rectifier's current density over
       process, supply and temperature, with start-up, fed from VDD alone. VBIAS has a MIM
       bypass and the replica its own gate resistor. The sizing code runs at all nine
       conditions before layout.
     - The servo bias with a target that rises with temperature (doc/power_detector.rst),
       run at the nine conditions on the schematic in issue 10, where it meets log error,
       range and mdp. Own rows ``startup_vref`` and ``startup_supply`` and the fault
       ``bias_dead``. Two crossings still miss: ``unbuilt:run:crossings_power_detector``.
   * - O2
     - At ss, 125 C the fixed -18 to 0 dBm window qualifies (0.91 dB), but the widest
       window is -17 to +4 dBm, so an mdp taken from it (-17 dBm) fails while log error
       and range pass.
     - medium
     - ``mdp_dbm`` is the lowest lower end of any qualifying window at least 18 dB wide.
       ``dr_db`` stays the width of the widest window.
     - ``mdp_dbm`` in ``tekmatchcell.measure.detector``, with tests of the lowest mdp in both
       orders (``tests/test_detector_measure.py``), and the sweep bench at nine conditions.
       The first design missed it hot; the design of issue 10 meets it on the schematic.
   * - O3
     - At ss, 125 C with y(-18 dBm) = 10.8 mV, equation (2-1) gives 0.91 dB nominal,
       1.29 dB with a -3 mV offset, 2.20 dB with -6 mV and 0.57 dB with +6 mV.
     - high
     - Log error, range and mdp are each the worst over y, y + 6 mV and y - 6 mV, so they
       hold for every part that meets the offset row.
     - ``sweep_figures`` takes the worst of y, y + 6 mV and y - 6 mV, with tests in which each
       of the three decides (``tests/test_detector_measure.py``). The sweep bench prints the
       figures so computed at nine conditions.
   * - O4
     - An unterminated 50 ohm source puts twice the line voltage on the high-impedance
       input. At tt the window moves from -19 to +3 dBm (unterminated) to about -13 to
       +5 dBm (terminated).
     - medium
     - Partly adopted. The binding rows keep Pin as the available power of a 50 ohm source
       driving the detector's own input. A second bench repeats the sweep with the input
       loaded by 50 ohm, and its rows ``loaded_log_error`` and ``loaded_mdp`` are stretch
       targets with the same limits.
     - The ``loaded`` bench and its stretch rows, run at nine conditions in issue 9. The
       first design gives them no value, as doc/power_detector.rst says.
   * - O5
     - A model load was budgeted at 6 to 9 s, and a ``.lib`` load took 25 to 34 s.
     - low
     - None. signoff writes the model section as ``.include`` lines, which load in under a
       second. Simulation time sets the cost (B1).
     - The primitives' signoff runs: a whole mirror bench run, models included, takes under a
       second.
   * - E1
     - A well-sized switch keeps insertion loss under 1.5 dB with its series device halved.
       At ss, 1.62 V, 125 C a 200 um series device gives 0.52 dB, halved 0.96 dB. At
       480/96 um halving adds only 0.08 to 0.14 dB.
     - high
     - The sizing code reports the faulted figures at every condition. If the locked row
       cannot catch the fault, an own binding row holds the loss to its extracted worst case
       plus a margin below the worst faulted loss minus the worst nominal loss. It is set
       last, a second fault entry aims at it, and the locked row's miss is listed.
     - Not built. Open rows ``unbuilt:fault:series_halved`` and
       ``spdt:spec:insertion_loss``.
   * - E2
     - With Rout Cf = 100 ns, a 1.4 mV residual on a 110 mV node passes a 0.1 % settling
       test, yet it is 1.1 dB of log error on a 10 mV y. A 0.1 % test on a small y can never
       pass.
     - medium
     - A point is settled when y over its last window and over a window at least 3 tau_max
       earlier differ by at most 0.2 % of abs(y) + 10 uV. Point lengths are counts from
       tau_max, and an unsettled point voids the windows that hold it. Tests cover a slow
       tail, y = 0 and y < 0.
     - ``window_means`` and ``is_settled`` with tests of a slow tail, y = 0 and y < 0
       (``tests/test_detector_measure.py``). Point lengths come from the sizing code's tau_max,
       checked by ``tests/test_detector_benches.py``. The design of issue 10 has no unsettled
       point since Cbyp grew to 10 pF (doc/power_detector_study.rst, "Design study").
   * - E3
     - Tests of simulated figures have no input when pytest runs before signoff: a fresh
       clone has no run folders.
     - medium
     - The bench's post script prints each comparison as a figure, and an own row of the
       configuration holds it, so it shares signoff's runs. pytest reads committed fixtures
       only.
     - Rows ``diffpair_twice`` of ``signoff/primitives.toml`` and ``sweep_twice_y``,
       ``sweep_twice_log_error`` and ``squarelaw`` of ``signoff/detector.toml``. pytest reads
       only the fixtures of ``tests/cases``.
   * - E4
     - A row met and dropped is copied back from the locked list. The run ends in SIGNOFF
       OPEN with exit 0 although the row fails.
     - medium
     - ``signoff/met`` lists each met row with the run that met it. A test fails when one of
       them is back in ``signoff/pending``.
     - ``tests/test_pending.py``.
   * - E5
     - A deciding point at 0.998 dB (numpy) against 1.002 dB (``.meas``) makes the range
       18 dB in one path and 17 dB in the other.
     - medium
     - Window edges are interpolated between the last passing and the first failing point,
       with the line held fixed. The two paths are compared point by point on y and on log
       error. Tests cover exactly 1.000 dB and ties in both orders.
     - Interpolated edges and the tests at exactly 1.000 dB (``tests/test_detector_measure.py``).
       Rows ``sweep_twice_y`` (largest 2.1e-6 mV) and ``sweep_twice_log_error`` (largest
       1.4e-10 dB) in issue 9's run.
   * - B1
     - A 200 ns sweep point at an 8 ps step takes 4 to 6 s on a schematic and 16 to 22 s
       on an extracted stand-in. Nine sweeps are about 100 CPU-minutes, and a 2-core
       machine takes four times as long as 8 cores.
     - high
     - Sweep and step benches step at 20 ps with reltol 1e-4, run one transient per
       condition, save only the vectors they measure, and set each point's length by count
       from tau_max. Every issue records the time of each whole ``signoff run``.
     - The primitives' run takes about 10 s on 8 cores. The detector's sweep steps at 20 ps
       with reltol 1e-4 and takes about 110 s of one core on the schematic, and the whole
       ``signoff run signoff/detector.toml`` 4 min 46 s (issue 9). The reference run against a
       cut of simulated time (R5) is open with the layout.
   * - B2
     - The first rule for catching ``replica_pfet_wider`` (0.1 Vq > 6 mV + 3 sigma) needs
       Vq above 420 mV at a 2.9 % relative sigma, while the offset row allows Vq of 70 mV
       at most.
     - high
     - The fault is caught when abs(0.1 Vq) + 3 sigma exceeds 6 mV at some condition. The
       sizing code checks that with margin where Vq is largest.
     - The sizing code prints abs(0.1 Vq) + 3 sigma at every condition (299 to 389 mV for the
       design of issue 10). The fault itself is open: ``unbuilt:fault:replica_pfet_wider``.
   * - B3
     - With Rb 87 kohm, Cc 4 pF and MN1 40/2 um, Vdet at -10 dBm is 43.9 mV at 200 ns,
       49.8 mV at 800 ns and 51.5 mV at 2 us, long after a 0.1 % settle test passes.
     - medium
     - The sizing code holds Rb (Cc + Cg) at or below Rout Cf and reports tau_max. Settling
       is judged as in E2.
     - The sizing code holds Rb (Cc + Cg) at or below Rout Cf and prints tau_max
       (``tests/test_power_detector.py``). The design of issue 10 settles at every point.
   * - B4
     - One full detector run takes about 25 min on 8 cores, and the first step of work held
       the devices, ring, mirror, diff pair, views, layout check, configuration and CI.
     - medium
     - The first step was split: central cells and sign-off, then the layout rule check with
       the diff pair, then the passives and the switch device. The detector's layout is
       split from its full run with faults.
     - Issues 2, 3 and 4, each signed off on its own run of ``signoff/primitives.toml``.
   * - B5
     - A second extracted sweep for the tests would add about 11 min.
     - low
     - As E3.
     - As E3.
   * - S1
     - The square-law check's K = gm^2 / (4 Id) holds only in strong inversion. One nfet
       10/0.5 um at tt, 27 C with 20 mV at 2.4 GHz gives a rise of 2.26 times
       gm^2 Vm^2 / (8 Id) at 0.35 V of gate bias and 0.84 at 0.90 V. Against
       (1/4) (dgm/dVgs) Vm^2 it gives 1.15 and 1.00.
     - high
     - The rise is predicted as (1/4) (dgm/dVgs) Vm^2, with dgm/dVgs from small DC gate
       steps around the operating point. The row keeps its limits of 0.7 to 1.4.
     - The run of ``doc/cases/squarelaw_case1.sp`` (ngspice 45, tt, 27 C, reltol 1e-6) gave
       the figures of the failing case. The own row ``squarelaw`` uses the corrected form,
       0.869 at tt, 27 C in issue 9's run.
   * - R1
     - The primitives' crossing row could close before the pfet diff pair and the n-way
       resistor array exist. They would then never run at the crossings, and a miss could
       not be listed.
     - high
     - The row stays, narrowed to the primitives not built yet. Each new primitive runs at
       the crossings before its name leaves the row.
     - The crossing runs in the primitives' page (doc/primitives.rst), section "Crossings". Open row
       ``unbuilt:run:crossings_primitives``, narrowed to the unbuilt primitives.
   * - R2
     - MP2, MP3, MP2' and MP3' laid out as 1, 4, 1 and 4 units: two single units never
       share a centroid, so the centroid rule would refuse the detector's mirror group.
     - high
     - A mirror of ratio N has k (N + 1) units, k chosen so that every centroid coincides.
       The detector's group has at least two units a device, for example 2, 8, 2 and 8 in a
       4 by 5 array with MP2 and MP2' on opposite diagonals, with a test.
     - The layout rule check's centroid rule for interdigitated rows and arrays
       (doc/primitives.rst, section "The layout rule check"). The detector's group is not
       built yet. The description of the detector's mirror group refuses a diode of one unit
       and places 2, 8, 2 and 8 units with the diodes on opposite diagonals
       (``tests/test_power_detector.py``).
   * - R3
     - A sample whose bias stays at its zero-current state, or whose servo sits at a rail,
       puts Vdet and Vref near 0 V. It prints about 0 mV of offset and lowers sigma, and the
       sweep has no mismatch to show it.
     - high
     - The offset bench prints Vref and the bias current of each sample, and an own binding
       row holds them inside the sizing code's bounds. A startup bench ramps VDD at each
       corner.
     - Own rows ``offset_vref``, ``offset_supply``, ``startup_vref`` and ``startup_supply``;
       the fault ``bias_dead`` fails ``offset_vref`` (issue 9's run).
   * - R4
     - Blocking capacitors for P1dB add 0.08 to 0.30 dB and would fail an own loss row set
       early. A margin of 0.12 dB obeys "below the largest shift" yet misses a fault whose
       shift at the worst nominal condition is 0.10 dB.
     - medium
     - The own row is set last. Its margin stays below the worst faulted loss minus the worst
       nominal loss over the nine conditions.
     - Not built. Open row ``unbuilt:fault:series_halved``.
   * - R5
     - Both measurement paths read one transient's vectors, so they agree at a 20 ps step
       and at 50 ps alike while the rectified mean moves.
     - medium
     - A cut of simulated time is accepted only against a reference run (8 ps step, twice
       the point length) on the extracted netlist at tt, 27 C and ss, -40 C, kept as an own
       row at tt.
     - Not built. Open row ``detector:spec:log_error``.
   * - A1
     - With mirror units of 0.5 by 0.5 um, log error is 1.38, 1.44 and 1.12 dB and mdp
       -16.53, -16.41 and -17.38 dBm at tt, ss and ff, 125 C. The worst point is -18 dBm
       on y - 6 mV, still on the square-law rise.
     - high
     - The mirror units are 0.44 by 0.5 um again, as in the trial of the change (gm/Id of
       MP2 3.1 per volt), which compresses the output sooner.
     - Rows ``log_error`` and ``mdp`` on the schematic: worst 0.968 dB and -18.12 dBm at ss,
       125 C (doc/power_detector_study.rst, "Results on the schematic").
   * - A2
     - MP3 and MP3' leave saturation. With no RF at 125 C, MP3's Vsd is 0.59 to 0.61 V
       against a vdsat of 0.67 to 0.71 V, and at 0 dBm 0.32 to 0.53 V everywhere. On a
       2.5 V rail for the mirrors alone the slope rises from 5 to 7 mV/dB to 31 to 33 mV/dB
       and the log error to 2.6 dB. The log-linear part is MP3 running into VDD, and a
       target that rises when hot lowers that limit.
     - medium
     - None. The compression of MP3 is what shapes the curve of this design, and the rows
       judge its result at every condition. It is why the slope (stretch row
       ``sensitivity``) stays far under 30 mV/dB.
     - Rows ``log_error``, ``dynamic_range`` and ``mdp`` at the nine conditions, and the
       crossings (doc/power_detector.rst). ``blocks/power_detector/servo_headroom.py``
       prints MP3's Vsd and vdsat.
   * - A3
     - The servo's tail MPtail has collapsed at all twenty conditions tried: Vsd 0.2 to
       1.5 mV, 10 to 88 nA against the 2.1 to 5.4 uA that its reference sets, because
       VDD - vtarget (0.61 to 0.88 V) is under the pfet pair's threshold (0.84 to
       1.12 V). Supply steps settle in 1.9 to 9.8 us. From vbias = 1.8 V, vref is still
       207 to 507 mV high after 400 us at -40 C.
     - high
     - The pair is pfet_01v8_lvt (Vsg 0.56 to 0.65 V at 0.5 uA, ss, -40 C), and the tail
       carries 4 uA.
     - ``blocks/power_detector/servo_headroom.py`` at the nine conditions and at 1.62 V:
       MPtail's Vsd exceeds its vdsat by 16 to 122 mV. Own rows ``servo_overshoot``,
       ``startup_vref`` and ``startup_supply``. The review's recovery decks from
       vbias = 1.8 V, rerun on the new view at ss, tt and ff, -40 C, reach 5 mV in 1.6 to
       3.1 us.
   * - A4
     - vtarget moves 0.86 to 0.89 V per volt of VDD, not a third as the servo bench's
       header said. With no RF, y moves by at most 0.92 mV during the 20 mV step.
     - low
     - The bench's header gives the new share.
     - ``benches/detector_servo.sp``.
   * - A5
     - From other starting points, or with no nodeset at ss, -40 C, 1.62 V, the operating
       point finds solutions with vref at +19.7, +21.3, -494 and -900 V, one with 13 mA of
       supply current. A ramp of VDD reaches the target everywhere.
     - medium
     - Every bench that starts from an operating point sets the nodes vdet, vref, vbias,
       vtarget and diode. The offset, start-up and servo benches start from a supply ramp.
     - ``benches/detector_sweep_common.sp`` and ``benches/detector_step.sp``.
   * - T1
     - The offset budget (doc/power_detector_study.rst, "Budgets") kept the first design's Vq and
       compression, so neither "lowering Vq does not help" nor "out of reach" follows from
       it. After extraction the drawn design reads 152 to 161 mV at mean plus 3 sigma, with
       a relative sigma of 4.4 to 6.2 % and sigma(y0) / y(-18 dBm) of 0.23 to 0.32. A core at
       Vq 0.092 V with ten times the matched areas reads 5.66 mV at worst and 0.82 dB of log
       error, and meets all five binding rows at the nine conditions on the schematic with
       an ideal target.
     - high
     - The budget is written as sigma(y0) / y(-18 dBm) = sigma_rel / (delta I / Iq at
       -18 dBm). The window rows need that ratio near 0.08, not 0.01, so the detector is
       redesigned at Vq near 0.1 V.
     - On the schematic: the low-Vq redesign reads 3.66 mV at ss, -40 C with a ratio of
       0.040 (0.049 from the groups' parts), and meets the other four rows at the nine
       conditions (``make redesign-nominal``, doc/power_detector.rst, "Redesign for the
       offset"). The drawn detector still misses. Open row ``detector:spec:offset``.
   * - T2
     - The schematic view counts too little mismatch, since the kit draws one mismatch per
       instance whatever its m. At tt, 27 C, MP3 written with m=8 counts as one device of
       0.22 um^2 and gives a sigma(y0) of 63.9 mV, against 45.3 mV with its units as
       fingers. The extracted netlist, whose units are separate devices, reads 4.9 % of Vq.
     - high
     - Every SPICE view writes matched units as separate instances or as fingers. The
       schematic and extracted sigma are recorded side by side.
     - Every SPICE view writes units in parallel as one instance with ``m`` and ``mult``
       equal, so the kit draws the mismatch of their mean. On the drawn detector at tt,
       27 C the sigma is 63.9 mV with ``m`` alone, 42.3 mV with ``mult`` and 40.3 mV after
       extraction (doc/power_detector.rst, "The design" under "Redesign for the offset").
       ``tests/test_redesign.py`` and ``tests/test_mirrorpair.py`` check the lines.
   * - T3
     - The low-Vq core compresses at MN1's drain, at VDD - Vsg(MP2), which follows the
       supply. At 1.62 V the slope is 0.008 mV/dB at ``slow_cold_low`` and the range 4.2 dB
       at ``fast_hot_low``. A target that follows VDD still gives a log error of 5.36 dB at
       the first and 2.00 dB at the second.
     - high
     - The compression is set against vss (doc/power_detector.rst, "Redesign for the
       offset"). The four crossings and 1.98 V run on the schematic before layout.
     - ``make redesign-crossings`` on the schematic (doc/power_detector.rst, "Crossings of
       the redesign"): the held drain keeps the output at both 1.62 V crossings, and the
       design meets every binding row at the four crossings. Power misses at 1.98 V (row
       A6). Open row ``unbuilt:run:crossings_power_detector``.
   * - T4
     - The detector's floorplan places its cells at typed coordinates, so a resized design
       cannot be drawn. A retune trial at Vq 0.59 VDD stopped the build, where a vss drop
       touched the vdd wire of the resized bank.
     - medium
     - Every position derives from the instances' outlines and the sizing. A test draws the
       detector at three sets of sizing targets.
     - Not built. A test that draws three sets of targets will come with the redesign's
       floorplan (doc/power_detector.rst, "Floorplan").
   * - T5
     - CI extracts capacitance only, so the gate and wiring resistance of the RF path are
       never measured. An rc extraction of the first layout, with 8,780 resistors, did not
       finish one sweep in 8 CPU-minutes.
     - medium
     - An rc extraction runs outside CI at tt, 27 C and at each row's worst condition, and
       is recorded with the generator that made it. Own rows hold the capacitance-only
       figures to it.
     - Not built. An rc reference run of the redesign's layout, outside CI, with its own
       rows, will cover it.
   * - T6
     - A 3 sigma over 40 samples moves when the order of the netlist changes, with no change
       of design. A layout refactor moved the offset from 161.1 to 152.2 mV (-5.5 %).
     - medium
     - The schematic keeps the offset within 4.5 mV. The figures and the reasons in
       ``signoff/pending`` are made again on the final commit.
     - On the schematic the redesign reads 3.66 mV at ss, -40 C over its 40 seeds, and
       4.48 mV from the root sum of its groups' parts, which a reshuffled draw can reach;
       both are within 4.5 mV (``make redesign-split``, doc/power_detector_study.rst, "The budget
       in its ratio form"). Open row ``detector:spec:offset`` until the redesign is drawn.
   * - T7
     - The servo pair and the pfet pair primitive use pfet_01v8_lvt, which is not one of the
       specification's four devices, and its mismatch is about twice the standard
       pfet's. The rows of ``pdiffpair`` read 11.0 mV at 3 sigma, against 3 mV in an own
       stretch row. The kit's threshold mismatch is 10.89 mV um against 5.856 mV um.
     - medium
     - Only nfet_01v8, pfet_01v8, res_xhigh_po and cap_mim_m3_1 are used. The servo pair
       and the pfet pair primitive return to pfet_01v8, which undoes the servo pair of A3.
     - ``pdiffpair`` is drawn on pfet_01v8 and reads -5.39 to +5.86 mV at 3 sigma in its
       stretch row (doc/primitives.rst, "Results"). The redesign's servo pair is pfet_01v8,
       and ``tests/test_redesign.py`` checks that its netlist uses the four devices only. The
       drawn detector keeps its low-threshold pair until the redesign is drawn.
   * - T8
     - A target on current, or on Vref, is the wrong bias quantity for the low-Vq core,
       whose window is set at MN1's drain. With a current target, C15's window is -3.5 to
       +2 % of Iq at the hot and fast corners, against 3.5 to 5 % (sigma) from the mismatch
       of the reference and the servo. The drain's sigma is 11 to 14 mV against about 20 mV
       of window.
     - high
     - The servo holds the drain of the replica's MN1 at a share of VDD. In C17P10 this gave
       a drain sigma of about 5 mV and a window of about 25 mV either side, and met all five
       binding rows and both 1.62 V crossings on the schematic.
     - The redesign holds the replica's drain at 0.145 V. Its window is about -23 to +14 mV
       of the drain target, against 6.6 mV for the bias path's 3 sigma, and it meets the
       five rows at the nine conditions on the schematic (``make redesign-window`` and
       ``make redesign-nominal``). Open rows ``detector:spec:offset`` and
       ``unbuilt:run:crossings_power_detector``.
   * - U1
     - The ratio budget was stated at tt, 27 C, where it hides most of the offset margin.
       C15's sigma(y0) is 1.47 mV at tt, 27 C but 1.83 mV at ss, -40 C, so a design at a
       ratio of 0.075 at tt, 27 C reads about 7.4 mV at ss, -40 C. C15 itself misses the
       margins kept before layout with 5.66 mV against 4.5 mV and 0.816 dB against 0.8 dB,
       and its 0.911 mW leaves out the target's 11 uA.
     - high
     - The budget is written at each of the six offset conditions, worst at ss, -40 C, with
       the margin, and the sizing code prints it there. The reference's current counts in
       the power.
     - ``python -m blocks.power_detector.sizing`` prints the budget at the six conditions,
       and doc/power_detector_study.rst, "The budget in its ratio form", gives it from runs for
       both designs; the redesign's worst is at ss, -40 C. Its power, 0.827 mW at worst,
       counts the reference and the divider. Open row ``detector:spec:offset`` until the
       redesign is drawn.
   * - U2
     - The window rows are steep in Iq, and the target reference was given no tolerance.
       C15 at ff, 125 C gives a log error of 0.13 dB with Iq 5 % high, 0.79 dB with 10 %,
       1.41 dB and an mdp of -17.26 dBm with 12.5 %, and 4.49 dB with 17.6 %, which a target
       voltage held over the R corners gives at low R. The mismatch of the servo and the
       target alone spreads Vref by 3.2 to 3.9 % of Vq (sigma).
     - high
     - The tolerance of Iq is measured first, at 5, 10 and 15 % either side at the hot and
       cold corners, and written in the sizing code. The reference's error plus the bias
       path's 3 sigma stays inside it. The sweep runs at the two offset samples of most
       extreme Vref at ss and ff, 125 C.
     - With the drain held, the window is measured in the drain target (-20 to +20 mV at
       five conditions) and the sweep runs with the bias path's 3 sigma, 6.6 mV, each way at
       ss and ff, 125 C, all met (``make redesign-window``, doc/power_detector_study.rst,
       "Window of the bias"). The sweep at the two samples of most extreme Vref was not run: the
       samples' spread of Vref is the core's mismatch, which the offset row holds, and the
       bias path's share is the 3 sigma shift above. Open rows ``detector:spec:log_error``
       and ``detector:spec:mdp`` until the redesign is drawn.
   * - U3
     - The offset rows pass a bias that is still starting. C12 at ss, -40 C met the offset
       at 5.35 mV while it drifted by up to 1,647 uV in the last 0.5 us, with Vref 0.0668 to
       0.0913 V. A Vref band from 0.9 times the least to 1.1 times the greatest target
       (0.066 to 0.129 V) passes it.
     - high
     - Own rows hold the drift of every sample on the offset and startup benches to at most
       about 60 uV, and Vref to bounds around each condition's nominal. The bench lengths
       come from a start-up time that the sizing code reports.
     - Own rows ``offset_drift`` and ``startup_drift`` (at most 60 uV) in
       ``signoff/detector.toml`` and ``signoff/redesign/detector.toml``, and per-condition
       Vref rows in the latter; the redesign's samples drift at most 0.006 uV (``make
       redesign-nominal``). The benches' lengths come from ``benches/detector_design.sp``
       and its redesign copy, 3 us against the sizing code's start-up of 0.98 us.
   * - U4
     - Nothing ramps VDD at 1.62 V, so a bias that stays dead there passes every run planned
       for the detector. C14 met all nine sweeps, but its offset bench, started from a ramp,
       left Vref at 2 to 3 uV at ss, -40 C. C15 at 1.62 V, ss, -40 C has its servo at the
       rail, with vbias 1.283 V and Vref 78 mV against 96 mV.
     - high
     - The startup bench and the 40 offset samples run at the four crossings and at 1.98 V,
       with bounds from the sizing code.
     - ``make redesign-crossings`` runs the startup bench and 40 offset samples at the four
       crossings and at 1.98 V; every run starts and settles (doc/power_detector.rst,
       "Crossings of the redesign"). Open row ``unbuilt:run:crossings_power_detector`` for
       the sweep's misses.
   * - U5
     - Neither of the named routes to a compression against vss fits the resized core as it
       stands. At ss, -40 C and 24 uA, C15's MP2 needs a Vsg of 1.684 V, more than 1.62 V,
       so a cascode has no headroom. Eight times the mirror width gives 1.341 V but puts
       1.52 pF on the mirror node, 6.4 ns against a tau_max of 3.85 ns. The low-threshold
       pfet has an A_VGS of 11.6 mV um against 6.4, which would put the offset near 7.5 mV,
       and it is not one of the specification's four devices.
     - medium
     - The mirror is first sized for headroom at 1.62 V, ss, -40 C, and the offset split is
       then made again. The mirror node's C/gm counts in tau_max. Only the four devices are
       used, so the servo pair and the pfet pair primitive return to pfet_01v8 as in T7.
     - With the drain held, the servo sets Iq to what MP2 passes at the held drain, so no
       headroom is lost at 1.62 V: the review of the redesign's first sizing found every
       servo device and MN1 in saturation at all fifteen conditions (the least margin
       129 mV, MPtail at ss, -40 C, 1.62 V). The mirror node's C over gm is in tau_max (3.79 ns). Only the four
       devices are used.
   * - A6
     - The power row fails at 1.98 V. The servo holds the replica's drain at 8.06 % of VDD,
       so MP2's Vsg is 0.919 VDD and Iq follows the supply: at ss, -40 C it is 11.0, 21.9
       and 36.3 uA at 1.62, 1.8 and 1.98 V. The first sizing's sweep draws 1.273 mW at
       ``fast_hot_high`` and 1.140 mW at ``slow_cold_high``; with no RF at ff, 125 C and
       1.98 V the supply is already 1.002 mW. Moving the drain target by 20 mV either way
       does not help (1.256 and 1.290 mW).
     - high
     - Not mended. The 1:2 mirror (doc/power_detector_study.rst, "Trials") lowers the power, but
       not under 1 mW at 1.98 V. A mend needs an Iq that does not follow VDD while the drain
       stays near 0.145 V, which MP2 alone can't give: its Vsg takes up every change of VDD.
     - Listed miss: ``unbuilt:run:crossings_power_detector``. The design draws 1.101 mW at
       ``slow_cold_high`` and 1.188 mW at ``fast_hot_high`` (``make redesign-crossings``,
       doc/power_detector.rst, "Crossings of the redesign").
   * - A7
     - ``fast_hot_low`` misses log error and mdp. The first sizing's Vq falls to 49.4 mV and
       y(-18 dBm) to 9.09 mV, so the y - 6 mV curve decides, with a log error of 1.080 dB
       at -18 dBm where its line stands at 2.73 mV, and an mdp of -17.61 dBm. At 1.8 V the
       same corner gives 0.222 dB. A drain target 20 mV higher meets the crossing (0.345 dB,
       -19.26 dBm) but misses at ff, 27 C and 1.8 V (section "Window of the bias").
     - high
     - The cause is that of A6, a Vq that follows the supply. The 1:2 mirror's larger
       current gives more signal at 1.62 V.
     - ``make redesign-crossings``: the design meets ``fast_hot_low`` with 0.706 dB and
       -18.07 dBm, a thin margin on mdp.
   * - A8
     - The offset scales with Vq, so it grows at 1.98 V. At ``slow_cold_high`` the first
       sizing reads 6.0017 mV at mean plus 3 sigma (sigma 1.960 mV, Vq 118.9 mV against
       71.9 mV at 1.8 V).
     - medium
     - The 1:2 mirror lowers the offset at every supply.
     - ``make redesign-crossings``: the design reads 5.54 mV at ``slow_cold_high``
       (doc/power_detector.rst, "Crossings of the redesign"), met with little margin.
   * - A9
     - The redesign's configuration as first written had no Vref or supply rows, so a dead
       bias read as a perfect offset. With the divider's lower leg or the reference
       resistor taken out, the offset bench at tt, -40 C and ss, 125 C reads within
       0.01 mV at mean plus and minus 3 sigma, with a drift of at most 1.6 uV, Vref of
       0.0006 to 0.021 mV and a supply of 4.8 to 8.5 uA; the offset and drift rows pass.
     - high
     - Own rows hold Vref of every offset sample and start-up run within 10 % of its
       condition's Vq, and the supply current within 0.8 times the least and 1.2 times the
       greatest mean of the design (``signoff/redesign/detector.toml``, bounds printed by the
       sizing code). The planted fault ``tail_dead`` ties the reference resistor to vdd.
     - The design's runs meet every bias row (``make redesign-nominal``); with ``tail_dead``
       the start-up bench at tt, 27 C reads Vref 3.7 uV against at least 62.5 mV.
       ``tests/test_redesign.py`` ties the rows to the sizing code. signoff can judge the
       fault's catch only once the design is drawn (doc/power_detector.rst, "Results of the
       redesign on the schematic").

