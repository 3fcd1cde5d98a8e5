The power detector
==================

``power_detector`` measures the RF power on a 2.4 GHz line for output-power monitoring. It
turns the RF amplitude at its input into a DC voltage that grows by a fixed number of
millivolts for each decibel of input power. This page describes the circuit, its ports,
how the sizing code sizes it, how each figure of the specification is measured, and where
the design stands. The design is the common-source detector of the thesis, section 3.4.3,
moved to 2.4 GHz and to SKY130, with a bias servo whose target rises with temperature.

The block is laid out whole (section "Layout"), and its rows are judged on the netlist
that Magic extracts from that layout. The figures of the design study and of the section
"Results" were taken on the schematic netlist before the layout existed; each table names
its netlist. That drawn design misses its offset row by a factor of 25. Section "Redesign
for the offset" gives a low-Vq design, with a servo that holds the replica's mirror node,
that meets every binding row on the schematic; it is drawn next. The budgets, design
studies and trials behind both designs are on a page of their own,
doc/power_detector_study.rst.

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

   servo: a low-threshold pfet pair compares vref with vtarget and drives vbias through
   an nfet mirror load; a resistor and a pfet mirror set its tail current from VDD

   target: a pfet diode from vdd on a resistor to vss, and three resistors that blend
   vdd, the diode's node and vss into vtarget

The RF reaches the gate of the rectifying nfet MN1 through the MIM capacitor Cc. The gate
sits at vbias through Rb, so MN1 conducts a quiescent current and its mean current rises
with the RF amplitude. The pfet mirror MP2 and MP3 copies that current M times into the
filter Rout and Cf, whose voltage is Vdet. The replica is the same path with no RF, and its
output Vref is the reference. The output of the detector is y = Vdet - Vref.

The servo holds the replica's output Vref at vtarget. Since both gates share vbias, the
quiescent output Vq of the main path follows vtarget at every corner, whatever the process
does to MN1's threshold and to the sheet resistance of Rout. vtarget rises by 1.67 mV/K,
from 0.91 V at -40 C to 1.18 V at 125 C. A higher Vq when hot pushes MP3 sooner out of
saturation as y grows, and that compression keeps the knee of the curve below the
fixed -18 to 0 dBm window when the rectifier's own knee moves up with temperature. The
bypass capacitor keeps the RF that leaks through Rb off vbias, and the replica's own gate
resistor keeps what is left off the replica's gate.

The matched groups are the library's primitives. MN1 and MN1' are a differential pair
without its tail (ABBA). MP2, MP3, MP2' and MP3' are one array of unit devices in which
all four centroids coincide, with two units for each diode (a mirror pair). Rout and Rout'
are a resistor array, Cf and Cf' a MIM array, Rb and Rb' another resistor array. The
servo's pair, its load and its tail are a pfet differential pair and two mirrors. The
target's parts need no matching with each other, since their ratios set a level that both
paths share.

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

The line of y against Pin moves with temperature and supply. On the extracted detector at
tt and 1.8 V, y at -18 dBm is 308 mV at -40 C, 207 mV at 27 C and 80 mV at 125 C, and the
slope of the line is 6.73, 5.93 and 4.62 mV/dB. Read with the slope of 27 C, the fall of
127 mV from 27 C to 125 C is 21 dB of input power. These figures are ``y18_mv`` and
``slope_mv_per_db`` of the sweep bench in the CI run of issue 26 (``signoff run
signoff/detector.toml``, signoff 1.6c, 2026-12-21). A change of the supply moves the line
as well, since the servo target follows the supply (section "Crossings"). The log error
holds only against the line of the temperature and supply at which you read, so a reading
needs a calibration taken at its own temperature and supply.

Sizing
------

``blocks/power_detector/sizing.py`` computes every size from targets and prints its
estimates at the nine conditions::

   .venv/bin/python -m blocks.power_detector.sizing

.. list-table:: Targets of the design
   :header-rows: 1

   * - target
     - value
     - what follows from it
   * - Vq over VDD at 27 C
     - 0.5687
     - the servo's target, 1.024 V at 27 C
   * - rise of the target
     - 1.67 mV/K
     - the target network's shares (section "Servo target")
   * - mirror ratio M
     - 4
     - MP3 is four times MP2
   * - Rout
     - 10 kohm
     - MN1's quiescent current Vq / (M Rout) = 25.6 uA at tt, 27 C
   * - Rout Cf
     - 3 ns
     - Cf = 300 fF
   * - gm/Id of MN1
     - 41.1 per volt
     - MN1 24 um wide and 0.3 um long in 8 fingers, from the square law
   * - gm/Id of MP2
     - 3.1 per volt
     - units of 0.44 um by 0.5 um, two for each diode
   * - reactance of Cc
     - at most 133 ohm at 2.4 GHz
     - Cc = 0.50 pF
   * - Rb (Cc + Cg)
     - 0.85 Rout Cf
     - Rb = 4.59 kohm
   * - Cbyp
     - 10 pF
     - holds vbias while the RF steps (section "The servo loop")
   * - tail of the servo
     - 8 uA
     - Rref = 100 kohm from the pfet reference diode

A gm/Id of 41.1 per volt lies beyond the reach of the square law. It is a handle that sets
MN1's width, and the simulation sets MN1's operating point. MN1 is 0.3 um long so that its
channel follows the RF. The channel's transit time is at most about L^2 / (2 mu UT), the
diffusion time of weak inversion: 43 ps at L = 0.3 um for an electron mobility of
400 cm^2/Vs, a tenth of the RF period of 417 ps. At 0.5 um it would be 120 ps, and at 2 um
nearly 2 ns. The quasi-static models of the simulator cannot show this limit, so the sizing
holds L at 0.3 um.

The sizing reads a few figures of the kit. The res_xhigh_po model gives 2.07 kohm a square
at 2 um width at tt, 27 C, and 1.150 and 0.850 times that at ss with high R and ff with
low R. The cap_mim_m3_1 model gives 2 fF/um^2 on the drawn size plus 0.15 um on each side
at tt, with area factors of 1.115 (high) and 0.890 (low). The mismatch constants are the
primitives' (doc/primitives.rst, section "Sizing the examples"): A_VGS of 3.9 mV um for the
nfet and 6.4 mV um for the pfet, and 4.64 % um for res_xhigh_po.

The slowest time constant tau_max is the larger of Rout Cf and Rb (Cc + Cg) at ss with
high R and C. The sizing code holds Rb (Cc + Cg) below Rout Cf, and reports tau_max
(3.85 ns) and the point length of the sweep, ten tau_max plus the 20 cycles of the
measurement window (113 cycles).

The offset of y is Vq times the relative mismatch of the two paths' currents, summed over
MN1, the mirror pairs and Rout. The sizing code predicts it from the areas with the
constants above, and it predicts the offset with one replica pfet 10 % wider as
abs(0.1 Vq) + 3 sigma, at each condition: 299 mV at -40 C, 336 mV at 27 C and 389 mV at
125 C. The offset row cannot catch that fault by its limit alone, since the offset of a
good part already misses it (doc/power_detector_study.rst, section "Budgets"). The sizing also gives the bounds that a
working bias keeps with the RF off: Vref within 0.9 times the least and 1.1 times the
greatest target, 0.82 to 1.31 V, and the supply current within half the least and one and
a half times the greatest quiescent draw that it predicts, 108 to 553 uA.

Servo target
------------

The target network is a pfet diode of 32 units of 2 um by 0.5 um from vdd, on 240 um of
1 um wide res_xhigh_po to vss, and three resistors that meet at vtarget: ``upper`` from
vdd, ``link`` from the diode's node and ``lower`` to vss. The diode's node is VDD minus
its Vsg, and Vsg falls as the diode warms, so the node rises. vtarget is the blend

   vtarget = s_upper VDD + s_link V(diode),

where each share s is a resistor's conductance over the sum of the three. The slope of
vtarget is s_link times the diode node's slope. The sizing code takes the diode's node at
0.981 V at 27 C and its slope, 2.04 mV/K, from an operating point of the committed view at
tt (``blocks/power_detector/target_network.sp``). For 1.67 mV/K it sets s_link = 0.819,
s_upper = 0.123 and s_lower = 0.059. ``link`` is 122 um long, so ``upper`` is 815 um in 7
units and ``lower`` 1698 um in 15 units. Every unit is 1 um wide and at most 120 um long.
``link`` takes 3 units of 40.7 um, an odd count, so that its two heads lie at opposite ends
of its row (section "Layout"). Each unit is one instance of the kit's nonlinear resistor
model in every simulation. With units of at most 60 um (50 units in all) one sweep of the
schematic took 240 s, and with units of at most 120 um (26 units, the link then in two) it
took 155 s, with the same figures to four digits (ngspice 45 at tt, 27 C, 30 ps step,
2026-12-21).

.. list-table:: The hand model against the operating point at tt
   :header-rows: 1

   * - temperature
     - diode's node, simulated
     - vtarget, hand model
     - vtarget, simulated
   * - -40 C
     - 0.839 V
     - 0.912 V
     - 0.907 V
   * - 27 C
     - 0.981 V
     - 1.024 V
     - 1.023 V
   * - 125 C
     - 1.175 V
     - 1.187 V
     - 1.182 V

The simulated figures come from ``cd blocks/power_detector && ngspice -b
target_network.sp`` on 2026-12-20. The same command on the view of 2026-12-21, whose link
has 3 units, gave the same figures to the digits shown. The model holds within 5 mV. At ss and ff the diode
moves vtarget by under 8 mV from tt (``blocks/power_detector/servo_headroom.py``, section
"The servo loop"). The
network draws about 2.3 uA at tt, 27 C. It moves vtarget by 0.86 to 0.89 V for each volt
of VDD (doc/design_review.rst, row A4).

Layout
------

``blocks/power_detector/layout.py`` draws the detector whole from the sizing code's
description, with the library's block assembly (doc/primitives.rst, "Assembling a block").
``make`` writes its GDS, and its SPICE and LEF views are committed under ``views/``. The
outline is 219.83 um by 133.14 um.

Floorplan
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - region
     - from the bottom up
   * - core, on one vertical axis
     - the filter Cf and Cf', the load Rout and Rout', the mirror pair, the rectifier MN1
       and MN1', the gate resistors Rb and Rb', then Cc (west, mirrored) beside Cc' (east)
   * - servo, east of the core
     - a column of Rref, the target's diode row, the amplifier's nfet load, the pfet pair
       and the tail reference (mirrored); east of it a bank of Rdiode, Rlink, Rupper and
       Rlower side by side; Cbyp east of the bank

Each group stands in its own closed ring, which is the primitive's own. The mirror pair is
the array of the library's primitive (doc/primitives.rst, "Mirror pair"): 5 rows of 4
single-finger units, MP2 at the north-west and south-east corners and MP2' at the other
two. The layout rule check reads it as one common-centroid group.

Wiring
~~~~~~

The block's own wires run on met3 (north to south) and met4 (east to west), and stacks of
vias drop from them onto the primitives' met2 rails and met1 rings.

- ``rfin`` leaves Cc's top plate westward on met4 as the port. Each gate wire runs from its
  coupling capacitor's bottom plate straight down on met3, through the rail of Rb (or
  Rb') to that of MN1 (or MN1'). Cc' stands 0.5 um higher than Cc, since the replica's gate
  rails lie 0.5 um above the main path's in both Rb' and MN1', so both gate wires have the
  same length and vias.
- The mirror pair's met3 columns of ``mirror`` and ``refmirror`` run straight up into
  MN1's and MN1''s drain rails, again with the same length and vias.
- ``vdet`` runs down from the mirror pair through Rout's rail to Cf's plate and leaves
  westward as the port. ``vref`` runs down through Rout''s rail, round the filter's east
  side to Cf''s plate on its south side, and on up to the servo's pair.
- In the servo, ``vtarget`` is a met4 bus over the bank with drops to Rlink, Rupper and
  Rlower and one down to the pair. The diode row and the heads of Rdiode and Rlink meet on
  a met2 link under the bank. ``vbias`` runs east on met4 from the link of Rb and Rb' to
  Cbyp's plate, and the pair and its load join it on a met3 drop.
- ``vss`` has a met3 spine west of the core and a met4 bus under the whole block. ``vdd``
  has a met3 spine between the core and the servo.

The block names the gate nets and the diode nets as its matched paths, and refuses them
routed unalike. The outputs are not routed alike. ``vref`` is longer and, in the
extraction, carries 91.5 fF to other nets against 73.3 fF on ``vdet`` (48.6 fF and 40.4 fF
of it to vss). Both add to Cf' and Cf of 0.30 pF, so vref settles about 6 % slower than
vdet, and no DC figure depends on it. The
RF wiring (``rfin`` and the gate wires) keeps at least 5 um from every wire of ``vdet`` and
``vref``, which ``tests/test_detector_layout.py`` checks.

Every port is a labelled pin in the top cell. The primitives' own ports on inner nets keep
their names as text labels without pins, so the extracted netlist names those nets as the
schematic does (``vbias``, ``mirror``, ``vtarget``), and the benches' probes reach them.

Checks of the drawing
~~~~~~~~~~~~~~~~~~~~~

The signoff 1.6c run ``signoff run signoff/detector.toml --only drc,lvs,pex,lef,rebuilt``
of 2026-12-21 passed DRC in both decks, LVS with sizes, extraction, LEF and the committed
views. ``make check-layout`` is clean on the detector. Three planted faults test the
drawing through ``[[fault]]`` entries of ``signoff/detector.toml``.

.. list-table::
   :header-rows: 1

   * - fault
     - what its patch does
     - the check that must fail
   * - ``filter_cap_short``
     - a met3 bar joins the vss spine to the drop of vdet under the load, across Cf
     - ``lvs``
   * - ``ring_removed``
     - the mirror pair's ring tap is taken out after it is drawn
     - ``make check-layout``, which must print "lies in no closed tap ring"
   * - ``spacing_cut``
     - the mirror pair's met3 columns stand 0.6 um apart instead of 0.65 um, 0.27 um of
       space against the 0.3 um of m3.2
     - ``drc``

The own fault ``bias_dead`` now draws the target's diode in an n-well ring on vss, in the
layout and the SPICE view alike, so the extracted netlist carries it too. It is judged by
``startup_vref`` (nine runs) rather than ``offset_vref`` (240 samples), to keep CI within
its time. All four faults were caught in the run of the section "Results after
extraction".

Extraction
~~~~~~~~~~

The rows are judged on Magic's extraction with coupling capacitance (``parasitics =
"c"``). An extraction with wiring resistance as well (``"rc"``) of the first layout held
8,780 resistors. One sweep condition on it had run for more than 8 minutes of CPU without
finishing when it was stopped, and it was not run again. The resistance of the wiring is
therefore not in the detector's figures. The primitives are extracted with resistance, and
that is how the mirror pair's contact drop showed in ``pmirrorpair`` (doc/primitives.rst,
"Mirror pair").

The sweep's time step
~~~~~~~~~~~~~~~~~~~~~

CI runs the sweep and the loaded sweep at nine conditions each, 18 transients of 36 points.
At the step of the schematic's bench, 20 ps, one sweep of the extracted detector took
5.9 min on one core with the target's resistors in 60 um units, and 228 s with the units
of 120 um (section "Servo target"); at 30 ps it takes 174 s. These times are ngspice 45's
transient analysis time at tt, 27 C on 2026-12-21, with five runs sharing the 8 cores.

A coarser step or a shorter point was accepted only if its figures lay within 0.05 dB of
log error and 0.2 dB of range and mdp of a reference sweep at an 8 ps step and twice the
point length (226 cycles), at tt, 27 C and ss, -40 C, on the extracted netlist. The
reference is ``benches/detector_sweep_reference.sp``, run by ``make reference-detector``
through ``signoff/reference/detector.toml``, which CI does not run. It took 19 min a
condition. The trials below ran on the layout with 60 um units against that layout's
reference (ngspice 45 with signoff's start-up file, 2026-12-21).

.. list-table:: Trials against the reference, differences in dB
   :header-rows: 1

   * - step, cycles a point
     - tt, 27 C: log error, range, mdp
     - ss, -40 C: log error, range, mdp
     - verdict
   * - 30 ps, 113
     - 0.008, 0.010, 0.014
     - 0.006, 0.006, 0.009
     - within
   * - 40 ps, 113
     - 0.013, 0.029, 0.024
     - 0.009, 0.310, 0.013
     - range out at ss, -40 C
   * - 30 ps, 100
     - 0.007, 0.009, 0.013
     - 0.006, 0.006, 0.009
     - within, one point unsettled at ss, -40 C as at 113
   * - 30 ps, 90
     - one point unsettled
     - nine points unsettled
     - the settled test fails

At 40 ps the range at ss, -40 C falls by 0.31 dB. At y - 6 mV the window of the points
from -18 to +5 dBm qualifies at 30 ps (23.01 dB with its edges) and not at 40 ps, where the
widest window begins one point higher (22.70 dB). A window of points either qualifies or
not, so the range moves in such steps. The bench keeps 113 cycles a point and takes 30 ps.

On the final layout ``make reference-detector`` gave log_error 1.049 dB, range 22.37 dB and
mdp -17.54 dBm at tt, 27 C, and 0.899 dB, 23.01 dB and -18.18 dBm at ss, -40 C
(``benches/detector_reference.txt``). The bench gave 1.057 dB, 22.35 dB and -17.53 dBm at
tt, 27 C and 0.905 dB, 23.00 dB and -18.17 dBm at ss, -40 C, within 0.008, 0.010 and
0.014 dB of the reference. The own rows ``cut_log_error``, ``cut_range`` and ``cut_mdp``
hold the bench to that record at tt, 27 C on every CI run. Any change to the detector or
its sweep needs ``make reference-detector`` again, or those rows fail.

Extracted against schematic at tt, 27 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both columns come from ``signoff sim signoff/detector.toml sweep --corner tt --at temp=27`` on 2026-12-21,
once with ``--schematic`` and once on the extracted netlist, with the sweep bench as signed
off (30 ps step, 113 cycles a point) and the same 36 points.

.. list-table::
   :header-rows: 1

   * - row
     - schematic
     - extracted
     - difference
   * - ``log_error``
     - 0.723 dB
     - 1.057 dB
     - +0.334 dB
   * - ``dynamic_range``
     - 23.36 dB
     - 22.35 dB
     - -1.01 dB
   * - ``mdp``
     - -19.00 dBm
     - -17.53 dBm
     - +1.48 dB
   * - ``power``
     - 0.603 mW
     - 0.604 mW
     -
   * - ``sensitivity`` (stretch)
     - 6.06 mV/dB
     - 5.93 mV/dB
     -
   * - ``squarelaw`` (own)
     - 0.711
     - 0.719
     -

The log error grows by more than 0.2 dB and the range shrinks by more than 1 dB. To find
why, the extracted netlist was run again with parts of its parasitics taken out, each
variant once, with the same deck and ngspice 45 on 2026-12-21.

.. list-table:: The extracted netlist at tt, 27 C with parts of its parasitics removed
   :header-rows: 1

   * - netlist
     - log_error, dB
     - dynamic_range, dB
     - mdp, dBm
   * - as extracted
     - 1.057
     - 22.35
     - -17.53
   * - without the devices' junction areas (ad, as, pd, ps set to 0)
     - 1.032
     - 22.40
     - -18.00
   * - without any wiring capacitance
     - 0.776
     - 23.24
     - -18.45
   * - without the wiring capacitance of mirror and refmirror
     - 0.862
     - 20.19
     - -18.28
   * - without that of rfgate and refgate
     - 0.960
     - 22.54
     - -18.12
   * - without that of vdet and vref
     - 1.016
     - 22.43
     - -18.03
   * - without the 7.3 fF between mirror and refmirror alone
     - 1.024
     - 22.42
     - -18.02

The wiring capacitance accounts for 0.28 dB of the 0.33 dB, and the mirror nets carry the
largest part of it. The mirror node is MN1's drain. The schematic gives it only the
devices' gate capacitance, and the extraction adds 26 fF of wiring and the drains' junction
areas. That capacitance takes up more of the RF ripple of MN1's drain current, so the
drain swings less and MN1 stays in saturation to a higher drive. The compression that
bends the curve above -18 dBm comes later. Per point, y rises by up to 8.6 % (at -14 and
-13 dBm) over the schematic's, and the knee stands out more against the line through
-18 to 0 dBm. The gate nets come next. The 15.8 fF from rfgate to vss divides the gate's
swing against Cc (0.50 pF) and MN1's gate, and y at -30 dBm falls by 5.1 %, which takes the
low end of the range up. Both effects are physical; a schematic that leaves out the node
capacitances cannot show them. Without the mirror nets' capacitance one point of that
sweep fails the settled test, and the range stops before it at 20.19 dB. With every point
taken as settled, ``tekmatchcell.measure.detector`` gives 23.03 dB on the same points.

The design is left as it is here. Its rows are judged on the extracted netlist (section
"Results after extraction"), and trials of a retune are in the section "Design study after
extraction".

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
measured y over the predicted one at Pin of -30 and -29 dBm, held within 0.7 to 1.4 at tt,
27 C. A factor of 2 or a swapped sense fails it. (The form gm^2 / (4 Id) for K holds in
strong inversion only, and is off by 2 in weak inversion; doc/design_review.rst, row S1.)
The two points are the lowest of the specification's sweep. The design's knee lies near
-24.5 dBm at tt, 27 C, so even they sit in the start of the compression. For a curve
y = Y ln(1 + P / Pk) the ratio at P = Pk / 3.5 is 0.88, and at the knee itself 0.69. The
check first took every point up to -24 dBm, which read 0.685 on the trial of this design
(doc/power_detector_study.rst, section "Design study"). Only the points well under the knee test the square law.

A ``startup`` bench ramps VDD from 0 V at each corner with the RF off, and two own rows hold
Vref and the supply current at its end inside the same bounds.

Results after extraction
------------------------

All figures in this section come from the signoff 1.6c run of ``signoff run
signoff/detector.toml`` on 2026-12-21 in issue 11, on 8 cores with nothing else running,
on the extracted netlist at the nine conditions. The whole run took 11 min 46 s (77.6 min
of CPU), its spec group 684 s and its faults 20 s. DRC, LVS, extraction, the LEF, the
committed views and the four faults passed.

.. list-table:: Locked rows after extraction, at the nine conditions
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - span
     - status
   * - ``log_error``
     - at most 1.0 dB
     - 1.329 dB
     - tt, 125 C
     - 0.905 to 1.329 dB
     - missed at six conditions
   * - ``dynamic_range``
     - at least 18 dB
     - 21.36 dB
     - tt, 125 C
     - 21.36 to 23.00 dB
     - met
   * - ``mdp``
     - at most -18 dBm
     - -17.03 dBm
     - tt, 125 C
     - -18.17 to -17.03 dBm
     - missed at four conditions
   * - ``offset``
     - within 6 mV
     - 161.1 mV
     - ss, -40 C, 40 samples
     - -150.7 to +161.1 mV
     - out of reach
   * - ``power``
     - at most 1.0 mW
     - 0.771 mW
     - ff, 125 C
     - 0.497 to 0.771 mW
     - met

.. list-table:: Log error and mdp after extraction, each condition
   :header-rows: 1

   * - condition
     - log_error, dB
     - mdp, dBm
   * - tt, -40 C
     - 0.940
     - -18.12
   * - tt, 27 C
     - 1.057
     - -17.53
   * - tt, 125 C
     - 1.329
     - -17.03
   * - ss, -40 C
     - 0.905
     - -18.17
   * - ss, 27 C
     - 1.012
     - -18.04
   * - ss, 125 C
     - 1.317
     - -17.05
   * - ff, -40 C
     - 0.928
     - -18.15
   * - ff, 27 C
     - 1.025
     - -18.02
   * - ff, 125 C
     - 1.146
     - -17.30

The extracted design misses the log error by up to 0.33 dB and the mdp by up to 0.97 dB,
worst where the schematic had least margin, at 125 C. The cause at tt, 27 C is the one of
the section "Layout": the mirror and gate nodes' capacitance delays the compression above
-18 dBm and lowers the low end. Both rows stay in ``signoff/pending`` with these figures.

The stretch rows: ``sensitivity`` 4.11 mV/dB at ff, 125 C (missed), ``settling`` 14.7 ns at
ss, -40 C (met), ``loaded_log_error`` 2.77 dB at ss, -40 C (missed), ``loaded_mdp`` with no
window of 18 dB at any condition (missed), and ``area`` 29,268 um^2 (missed, against
10,000 um^2). Every own row is met: ``squarelaw`` 0.719, the three rows against the
reference sweep (0.008, 0.010 and 0.014 dB), the two paths of the sweep (2.1e-6 mV and
9.6e-9 dB at most), ``offset_vref`` 0.891 to 1.198 V, ``offset_supply`` 200 to 396 uA,
``startup_vref`` 0.899 to 1.189 V, ``startup_supply`` 209 to 385 uA and
``servo_overshoot`` 0.006 %.

The servo loop
--------------

The servo is a feedback loop through the replica path, so its stability has to hold at
every corner. The ``servo`` bench ramps VDD up with the RF off, lets the loop settle for
3 us, then steps VDD up by 20 mV. The target network moves the target by about nine tenths
of the step, and the loop moves Vref after it. The bench prints the overshoot of Vref past
its final change, the time until Vref stays within 2 % of that change, and the change
itself, each by ngspice and by numpy. It probes Vref alone, so the same deck runs on the
extracted netlist.

For a loop of two poles a phase margin of 45 degrees gives 23 % overshoot. The supply step
also reaches Vref outside the loop, and the loop undoes that part, so the own row
``servo_overshoot`` holds the overshoot at 15 %. This mapping is an estimate; the loop was
not broken for an AC measurement.

.. list-table:: Servo step at the nine conditions
   :header-rows: 1

   * - process
     - overshoot, %, -40 / 27 / 125 C
     - settling, ns, -40 / 27 / 125 C
   * - tt
     - 0.0001 / 0.0001 / 0.0002
     - 184 / 185 / 203
   * - ss
     - 0.003 / 0.003 / 0.003
     - 248 / 250 / 268
   * - ff
     - 0 / 0 / 0
     - 129 / 130 / 152

These figures come from the same run. The loop settles without overshoot everywhere. Vref
changes by 17.7 to 17.9 mV for the 20 mV step. In the same traces Vref comes within 0.1 %
of its level 0.72 to 1.78 us after the supply starts to rise, slowest at ss, -40 C: the
tail's 8 uA charge Cbyp, so start-up is slew-bound.

The servo's headroom is printed by ``blocks/power_detector/servo_headroom.py``, which runs
an operating point of the committed view at the nine conditions and at 1.62 V. Its run of
2026-12-21 gives MPtail a Vsd 38 to 196 mV above its vdsat everywhere, with 3.7 to 9.5 uA,
and Vref 0.3 to 1.3 mV above vtarget. MP3's Vsd is 0.59 to 0.90 V against a vdsat of
0.44 to 0.76 V, so MP3 is at the edge of saturation when hot even with no RF, as the
review found (doc/design_review.rst, row A2).

A ``startup`` bench ramps VDD from 0 V at each corner with the RF off, and two own rows hold
Vref and the supply current at its end inside the sizing's bounds.

Crossings
---------

The sweep ran once at each supply crossing on the schematic of the design, with the commands of ``make
crossings-detector`` run side by side (``signoff sim signoff/crossings/detector.toml sweep --schematic
--corner CROSSING --at temp=T``), signoff 1.6c, 2026-12-21. The corners are those of the
primitives' page (doc/primitives.rst, section "Crossings").

.. list-table:: The design at the crossings
   :header-rows: 1

   * - crossing
     - log error
     - range
     - mdp
     - power
     - slope
     - square-law ratio
   * - ``slow_cold_low``
     - 0.19 dB
     - 32.2 dB
     - -27.2 dBm
     - 0.361 mW
     - 12.2 mV/dB
     - 0.66
   * - ``fast_hot_low``
     - 1.43 dB
     - 19.0 dB
     - -15.1 dBm
     - 0.586 mW
     - 4.1 mV/dB
     - 0.20
   * - ``slow_mos_fast_rc``
     - 0.26 dB
     - 29.5 dB
     - -26.3 dBm
     - 0.647 mW
     - 6.6 mV/dB
     - 0.47
   * - ``fast_mos_slow_rc``
     - 1.13 dB
     - 22.2 dB
     - -17.4 dBm
     - 0.567 mW
     - 6.5 mV/dB
     - 0.76

On the schematic the design meets every binding row at two crossings and misses log error
and mdp at two.
At ``fast_hot_low`` the target follows the lower supply down, to 1.03 V at 125 C instead
of 1.19 V (``servo_headroom.py``), and the miss looks like the hot miss of the fixed
targets, with the compression of MP3 coming too late. The miss at ``fast_mos_slow_rc`` was
not analysed. A target that does not follow the supply would mend the first, at the cost of a
reference; that is left to a later design. The square-law ratio is judged at tt, 27 C only,
and reads low at the hot and fast crossings, where the knee sits lowest.

After extraction the sweep ran again at each crossing, on the netlist of the layout, with
``make crossings-detector``, which runs ``signoff sim signoff/crossings/detector.toml sweep
--corner CROSSING --at temp=T`` for the four at once (signoff 1.6c, 2026-12-21, 3 min 31 s
on 8 cores).

.. list-table:: The extracted design at the crossings
   :header-rows: 1

   * - crossing
     - log error
     - range
     - mdp
     - power
     - slope
     - square-law ratio
   * - ``slow_cold_low``
     - 0.45 dB
     - 25.2 dB
     - -27.5 dBm
     - 0.355 mW
     - 10.7 mV/dB
     - 0.69
   * - ``fast_hot_low``
     - 0.29 dB
     - 27.6 dB
     - -22.6 dBm
     - 0.586 mW
     - 4.2 mV/dB
     - 0.25
   * - ``slow_mos_fast_rc``
     - 0.52 dB
     - 23.1 dB
     - -27.2 dBm
     - 0.646 mW
     - 6.1 mV/dB
     - 0.54
   * - ``fast_mos_slow_rc``
     - 1.38 dB
     - 21.4 dB
     - -16.5 dBm
     - 0.569 mW
     - 6.9 mV/dB
     - 0.75

After extraction three crossings meet every binding row, ``fast_hot_low`` among them, and
``fast_mos_slow_rc`` misses log error by 0.38 dB and mdp by 1.5 dB, as on the schematic
but by more. That miss was not analysed. It is listed in
``signoff/pending`` under ``unbuilt:run:crossings_power_detector``, narrowed to this
crossing. One sweep point was unsettled at ``slow_cold_low`` and at ``slow_mos_fast_rc``.

Redesign for the offset
-----------------------

The drawn detector misses its offset row by a factor of 25 (section "Results after
extraction"). This section gives the budget that shows why, a design that meets every
binding row with margin on the schematic, and the runs behind it. That design is not drawn
yet. The drawn detector stays the design that CI judges until it is.

Every figure here comes from the schematic with signoff 1.6c and ngspice 45 on 2026-12-21,
by the parts of ``make redesign-detector``, run on 8 cores. The table names the command
behind each group of figures.

.. list-table:: Commands of the redesign's runs
   :header-rows: 1

   * - figures
     - command
   * - nine conditions, 240 offset samples, start-up, step, servo, loaded
     - ``make redesign-nominal``
   * - window of the drain target
     - ``make redesign-window``
   * - trials on the first sizing
     - ``make redesign-trials``
   * - offset split by matched group, the drawn detector's schematic
     - ``make redesign-split``
   * - crossings and 1.98 V
     - ``make redesign-crossings``

Each target writes the netlists first (``make views-redesign``, from
``blocks/power_detector/sizing.py``) and then calls ``signoff sim`` on
``signoff/redesign/detector.toml``, ``signoff/redesign/drawn.toml``,
``signoff/redesign/trials.toml`` or ``signoff/redesign/crossings.toml``. ``-D variant=NAME`` picks a netlist of
``build/redesign/``. CI runs none of them. The first ``make redesign-split`` stopped on a
wrong pattern in its own report line before its last two runs, the drawn detector's offset
and sweep; those two ran by hand with the target's commands. The second ``make
redesign-split``, on the final sizing, ran all eight and gave the drawn detector the same
figures.

The design
~~~~~~~~~~

The redesign keeps the topology of section "The circuit" and changes four things.

- Vq falls to 0.06 to 0.09 V, and the matched areas grow: MN1 and MN1' 240 um by 0.3 um
  in 40 fingers (72 um^2 each), mirror units of 2.93 um by 2 um (5.9 um^2, two for MP2 and
  four for MP3), Rout and Rout' 855 ohm in two pieces of 35.77 um by 7.515 um (538 um^2 a
  side). Cf is 3.4 pF, Cc 2.0 pF and Rb 1.07 kohm.
- The mirror ratio M is 2, with 42.7 uA of quiescent current in MN1 at tt, 27 C. For the
  same Vq and the same supply current as a 1:4 mirror at 25.6 uA, the larger current and
  the wider mirror units lower the offset (doc/power_detector_study.rst, section "Trials").
- The curve is compressed on the mirror node instead of by MP3. As the rectified current
  rises, MP2's Vsg grows and pulls MN1's drain toward vss until MN1 leaves saturation.
  That needs the drain at about 0.13 to 0.16 V at every condition.
- The servo holds the replica's mirror node ``refmirror`` at vtarget, 0.145 V at 1.8 V,
  a share of VDD from two res_xhigh_po resistors (306.5 kohm from vdd, 26.85 kohm to vss,
  5.4 uA). The pair's inputs take the opposite order from the drawn design's, since a high
  drain must raise vbias. Iq then follows the pfet's own law at a fixed drain. A target
  current would set the drain only through MP2's Vsg, and the schematic studies behind
  row T8 of doc/design_review.rst found that the bias path's mismatch then spreads the
  drain by 11 to 14 mV (sigma), against about 5 mV with the drain held.

The servo uses the standard pfet_01v8 for its pair (20 um by 1 um a side), with a 40 uA
tail from a 1:4 pfet mirror whose 10 uA reference branch is an 80 kohm res_xhigh_po to
vss, and a 30 pF bypass on vbias. The same studies found that 10 pF let the sweep's RF
steps unsettle points through vbias, and that an 8 uA tail could not charge 30 pF within
the offset bench's 3 us. The 1:4 reference saves 30 uA against a 1:1 mirror. Only nfet_01v8, pfet_01v8, res_xhigh_po and cap_mim_m3_1 are
used, and the netlist has no ideal element.

``blocks/power_detector/sizing.py`` sizes it from ``HeldDrainTargets`` (the drain target,
Iq and Vq at tt, 27 C, the mirror's ratio, gm/Id and unit length, each matched group's share
of sigma_rel, the filter, coupling and bypass capacitance and the divider's current) with
``size_held_drain``. Rout and each resistor piece come from the kit's head and body terms
of res_xhigh_po. ``python -m blocks.power_detector.sizing`` prints the sizes, tau_max, the
start-up time and the budget at the six offset conditions. The slowest time constant at ss
with high R and C is the mirror node's, its gate and drain capacitance over MP2's gm,
3.79 ns, so each sweep point lasts 112 RF cycles (``benches/redesign/detector_schedule.sp``).
Rb (Cc + Cg) is held at 0.95 of Rout Cf. The start-up takes about 1 us after the supply
ramp by the sizing code's estimate (the tail slewing Cbyp, then twenty loop time
constants), and the offset bench reads its figures 3 us after a 100 ns ramp.

The SPICE view writes each group of parallel units as one instance with ``m`` and ``mult``
equal. The kit draws one mismatch for each instance and scales it by 1 / sqrt(w l mult),
so ``mult`` gives the instance the mismatch of the mean of its units, as the extracted
netlist's separate units have it. With ``m`` alone the kit counts MP3's eight units as one.
On the drawn detector at tt, 27 C (40 samples, ``signoff sim signoff/detector.toml offset
--corner tt --at temp=27 --samples 40``) the sigma of the offset is:

.. list-table:: Offset sigma of the drawn detector at tt, 27 C
   :header-rows: 1

   * - netlist
     - sigma
   * - schematic, units as ``m`` alone (the view before this change)
     - 63.9 mV
   * - schematic, units as ``m`` and ``mult``
     - 42.3 mV
   * - extracted from the layout
     - 40.3 mV

Results of the redesign on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make redesign-nominal`` ran every bench of ``signoff/redesign/detector.toml`` at the
nine conditions and the offset bench with its 40 samples at each of its six conditions.

.. list-table:: Binding rows of the redesign on the schematic, against the margins kept before layout
   :header-rows: 1

   * - row
     - worst
     - where
     - margin kept before layout
     - limit
   * - ``log_error``
     - 0.758 dB
     - ff, 27 C
     - at most 0.8 dB
     - at most 1.0 dB
   * - ``dynamic_range``
     - 24.60 dB
     - ff, 27 C
     - at least 20 dB
     - at least 18 dB
   * - ``mdp``
     - -19.60 dBm
     - ff, 27 C
     - at most -19 dBm
     - at most -18 dBm
   * - ``offset``
     - 3.66 mV
     - ss, -40 C
     - within 4.5 mV
     - within 6 mV
   * - ``power``
     - 0.827 mW
     - ff, 125 C
     - at most 0.95 mW
     - at most 1.0 mW

.. list-table:: The redesign at the nine conditions
   :header-rows: 1

   * - condition
     - log error
     - range
     - mdp
     - power
     - slope
     - Vq
     - y(-18 dBm)
   * - tt, -40 C
     - 0.567 dB
     - 25.05 dB
     - -20.05 dBm
     - 0.722 mW
     - 1.90 mV/dB
     - 63.6 mV
     - 26.3 mV
   * - tt, 27 C
     - 0.665 dB
     - 25.05 dB
     - -20.05 dBm
     - 0.741 mW
     - 1.89 mV/dB
     - 69.4 mV
     - 20.1 mV
   * - tt, 125 C
     - 0.310 dB
     - 25.39 dB
     - -21.00 dBm
     - 0.782 mW
     - 1.91 mV/dB
     - 77.8 mV
     - 13.4 mV
   * - ss, -40 C
     - 0.525 dB
     - 25.15 dB
     - -20.15 dBm
     - 0.681 mW
     - 2.11 mV/dB
     - 68.7 mV
     - 29.6 mV
   * - ss, 27 C
     - 0.599 dB
     - 25.22 dB
     - -20.22 dBm
     - 0.700 mW
     - 2.10 mV/dB
     - 75.4 mV
     - 22.8 mV
   * - ss, 125 C
     - 0.256 dB
     - 25.80 dB
     - -21.25 dBm
     - 0.741 mW
     - 2.14 mV/dB
     - 85.1 mV
     - 15.3 mV
   * - ff, -40 C
     - 0.631 dB
     - 24.67 dB
     - -19.67 dBm
     - 0.768 mW
     - 1.67 mV/dB
     - 57.5 mV
     - 22.7 mV
   * - ff, 27 C
     - 0.758 dB
     - 24.60 dB
     - -19.60 dBm
     - 0.786 mW
     - 1.66 mV/dB
     - 62.3 mV
     - 17.2 mV
   * - ff, 125 C
     - 0.386 dB
     - 25.04 dB
     - -20.32 dBm
     - 0.827 mW
     - 1.67 mV/dB
     - 69.5 mV
     - 11.3 mV

Every point of the nine sweeps settled. Power counts the servo, its reference and the
divider. The own rows hold as well: ``squarelaw`` 0.791 at tt, 27 C, the two measuring
paths within 2.0e-7 mV and 2.2e-8 dB, ``settling`` 9.5 to 14.2 ns, and after a 20 mV
supply step vref moves by 2.9 to 4.6 mV with no overshoot and settles within 2 % in 66 to
143 ns. The stretch rows stay missed: ``sensitivity`` 1.66 to 2.14 mV/dB against
30 mV/dB, and on the loaded line ``loaded_log_error`` is 1.96 to 6.49 dB where the fixed
window gives a value and none at 125 C, where its line reaches zero, and ``loaded_mdp``
is -15.7 to -13.1 dBm with none at ff, 27 C.

.. list-table:: Offset of the redesign, 40 samples at each condition
   :header-rows: 1

   * - condition
     - mean
     - sigma
     - mean plus 3 sigma
     - Vref of the samples
     - supply
     - largest drift
   * - tt, -40 C
     - 0.081 mV
     - 1.085 mV
     - 3.33 mV
     - 62.1 to 65.4 mV
     - 257 to 271 uA
     - 0.002 uV
   * - tt, 125 C
     - 0.053 mV
     - 0.807 mV
     - 2.47 mV
     - 76.6 to 79.4 mV
     - 322 to 333 uA
     - 0.001 uV
   * - ss, -40 C
     - 0.090 mV
     - 1.189 mV
     - 3.66 mV
     - 67.1 to 70.7 mV
     - 238 to 252 uA
     - 0.001 uV
   * - ss, 125 C
     - 0.060 mV
     - 0.896 mV
     - 2.75 mV
     - 83.8 to 86.9 mV
     - 302 to 313 uA
     - 0.003 uV
   * - ff, -40 C
     - 0.070 mV
     - 0.966 mV
     - 2.97 mV
     - 56.2 to 59.1 mV
     - 277 to 292 uA
     - 0.006 uV
   * - ff, 125 C
     - 0.046 mV
     - 0.710 mV
     - 2.18 mV
     - 68.5 to 70.9 mV
     - 344 to 356 uA
     - 0.001 uV

Every sample started, settled (drift over the last 0.5 us at most 0.006 uV against the
own row's 60 uV) and held Vref within 10 % of its condition's Vq (own rows
``offset_vref_*``). The start-up bench reached the same Vq at the nine conditions with at
most 0.005 uV of drift over its last microsecond.

With the tail reference's resistor tied to vdd instead of vss (the planted fault
``tail_dead``, ``tests/faults/redesign_tail_dead.patch``), the start-up bench at tt, 27 C
reads Vref 3.7 uV against the own row's least of 62.5 mV. The figure comes from the
faulted run of ``signoff run signoff/redesign/detector.toml --only faults``, which was
stopped once it had printed it. signoff can't judge that catch yet: with no layout, the
clean copy fails the layout item of every own row as well.

Crossings of the redesign
~~~~~~~~~~~~~~~~~~~~~~~~~

``make redesign-crossings`` ran the sweep, the start-up bench and 40 offset samples at the
four supply crossings and at 1.98 V (ss, high R and C, -40 C; ff, low R and C, 125 C),
with ``signoff sim signoff/redesign/crossings.toml sweep startup offset --schematic
--corner CROSSING --at temp=T``.

.. list-table:: The redesign's sweep at the crossings and at 1.98 V
   :header-rows: 1

   * - crossing
     - corner
     - log error
     - range
     - mdp
     - power
     - Vq
     - y(-18 dBm)
   * - ``slow_cold_low``
     - ss, high R and C, 1.62 V, -40 C
     - 0.796 dB
     - 24.55 dB
     - -19.55 dBm
     - 0.378 mW
     - 33.6 mV
     - 19.3 mV
   * - ``fast_hot_low``
     - ff, low R and C, 1.62 V, 125 C
     - 0.706 dB
     - 22.14 dB
     - -18.07 dBm
     - 0.542 mW
     - 45.7 mV
     - 8.3 mV
   * - ``slow_mos_fast_rc``
     - ss, low R and C, 1.8 V, 27 C
     - 0.801 dB
     - 24.30 dB
     - -19.30 dBm
     - 0.718 mW
     - 55.9 mV
     - 16.1 mV
   * - ``fast_mos_slow_rc``
     - ff, high R and C, 1.8 V, 27 C
     - 0.569 dB
     - 25.53 dB
     - -20.53 dBm
     - 0.767 mW
     - 84.1 mV
     - 24.4 mV
   * - ``slow_cold_high``
     - ss, high R and C, 1.98 V, -40 C
     - 0.376 dB
     - 25.37 dB
     - -20.37 dBm
     - 1.101 mW
     - 115.0 mV
     - 39.8 mV
   * - ``fast_hot_high``
     - ff, low R and C, 1.98 V, 125 C
     - 0.581 dB
     - 27.00 dB
     - -22.00 dBm
     - 1.188 mW
     - 97.2 mV
     - 14.4 mV

.. list-table:: Start-up and offset at the crossings and at 1.98 V
   :header-rows: 1

   * - crossing
     - start-up Vref
     - start-up supply
     - start-up drift
     - offset, mean plus 3 sigma
     - Vref of the 40 samples
     - largest drift
   * - ``slow_cold_low``
     - 33.6 mV
     - 128 uA
     - 0.0030 uV
     - 2.13 mV
     - 32.5 to 35.0 mV
     - 0.0014 uV
   * - ``fast_hot_low``
     - 45.7 mV
     - 239 uA
     - 0.0048 uV
     - 1.56 mV
     - 44.9 to 46.8 mV
     - 0.0008 uV
   * - ``slow_mos_fast_rc``
     - 55.9 mV
     - 282 uA
     - 0.0009 uV
     - 2.40 mV
     - 54.8 to 57.3 mV
     - 0.0014 uV
   * - ``fast_mos_slow_rc``
     - 84.1 mV
     - 297 uA
     - 0.0010 uV
     - 3.52 mV
     - 82.5 to 86.1 mV
     - 0.0009 uV
   * - ``slow_cold_high``
     - 115.0 mV
     - 395 uA
     - 0.0074 uV
     - 5.54 mV
     - 112.9 to 117.7 mV
     - 0.0016 uV
   * - ``fast_hot_high``
     - 97.2 mV
     - 476 uA
     - 0.0038 uV
     - 2.88 mV
     - 96.0 to 98.9 mV
     - 0.0006 uV

The four crossings meet every binding row. The thinnest is ``fast_hot_low``, with an mdp of
-18.07 dBm: at 1.62 V the drain target falls by 14.5 mV and MP2's Vsg by 165 mV, Iq falls
with it, and y(-18 dBm) is only 8.3 mV there, so the y - 6 mV curve decides. The first
sizing, with the 1:4 mirror, missed this crossing (1.080 dB and -17.61 dBm, row A7 of
doc/design_review.rst); the 1:2 mirror's larger current mends it. Every start-up run and
every offset sample starts and settles, and the offset holds within 6 mV at all six, at
5.54 mV at worst at ``slow_cold_high``, where Vq is 115 mV.

Power misses at both 1.98 V corners: 1.101 mW at ``slow_cold_high`` and 1.188 mW at
``fast_hot_high``, against the 1.0 mW of the nine conditions. The cause is the one that
costs signal at 1.62 V. The servo holds MN1's drain near 0.145 V, so MP2's Vsg takes up
every change of VDD (0.92 of it), and Iq grows as the square of the pfet's overdrive: the
start-up supply is 476 uA at ``fast_hot_high`` against 349 uA at ff, 125 C and 1.8 V. The
window of the drain target (doc/power_detector_study.rst, section "Window of the bias") leaves no room to move the
target with VDD, and a smaller Iq loses ``fast_hot_low``. A mirror current that does not
follow VDD, with the drain still held, would mend both ends; that needs a change of
topology and was not tried. The miss stands in ``signoff/pending`` under
``unbuilt:run:crossings_power_detector``.

What is still open
------------------

The drawn detector is laid out, clean in DRC, LVS and the layout rule check, and judged on
its extracted netlist. After extraction it misses ``log_error`` and ``mdp`` at the hot and
typical conditions (section "Results after extraction") and misses the offset by a factor
of 25. The three rows stand in ``signoff/pending`` with their figures. The replica fault
``replica_pfet_wider`` is not planted. After extraction the crossing ``fast_mos_slow_rc``
misses log error and mdp (section "Crossings"). The extraction holds coupling capacitance
but no wiring resistance (section "Layout").

The low-Vq redesign (section "Redesign for the offset") meets the five binding rows at the
nine conditions on the schematic with the margins kept before layout. It is not drawn yet,
so CI still judges the first design. On the schematic it misses power at 1.98 V and log
error and mdp at ``fast_hot_low``, because its Iq follows the supply (section "Crossings
of the redesign").
