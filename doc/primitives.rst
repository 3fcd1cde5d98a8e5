The matched primitives
======================

tekmatchcell draws matched groups of SKY130 1.8 V devices as Python descriptions turned
into layout. This page tells you how to describe a cell, how the sizing code sizes the
example instances, how you build the views, what the specification asks of each
primitive, and what the sign-off runs measured. The detector and the switch are built from
these cells and have pages of their own.

The primitives
--------------

Every cell uses the kit's ``sky130_fd_pr__nfet_01v8``, ``sky130_fd_pr__pfet_01v8``,
``sky130_fd_pr__res_xhigh_po`` or ``sky130_fd_pr__cap_mim_m3_1``, drawn by the library
itself with gdstk on the kit's layers. No kit cell or PCell is copied.

.. list-table:: The signed-off example instances
   :header-rows: 1

   * - cell
     - what it is
     - device size
     - outline, um
   * - ``nmirror3``
     - nfet current mirror 1:3, row ODOOOODO, one dummy finger at each end, p+ tap ring
     - fingers 3.10 um wide and 4.19 um long, 4 fingers a unit
     - 82.42 by 6.775
   * - ``pmirror1``
     - pfet current mirror 1:1, row DOOD, n-well with an n+ tap ring
     - fingers 17.31 um wide and 3.03 um long, 4 fingers a unit
     - 35.17 by 21.095
   * - ``ndiffpair``
     - nfet differential pair, row ABBA, one gate bar a finger pair, p+ tap ring; the tail
       is a port
     - fingers 2.50 um wide and 3.75 um long, 4 fingers a device
     - 42.26 by 7.155
   * - ``pdiffpair``
     - pfet differential pair in the shape of the detector's servo pair, row ABBA, n-well
       with an n+ tap ring; the tail is a port
     - fingers 5 um wide and 1 um long, 4 fingers a device
     - 14.87 by 9.595
   * - ``rpair``
     - two res_xhigh_po resistors of four units each in series, row ABABBABA, one dummy unit
       at each end, p+ tap ring
     - units 1 um wide with a 10 um body
     - 15.73 by 19.84
   * - ``nswitch``
     - RF switch nfet in a deep n-well isolated p-well, res_xhigh_po gate and body
       resistors, n-well ring with n+ tap, p+ substrate ring
     - 8 fingers 5 um wide and 0.15 um long; resistors 1 um wide with a 10 um body
     - 15.80 by 17.165
   * - ``mimpair``
     - two MIM capacitors of four units each, 2-D common-centroid ABBA over BAAB inside a
       ring of dummy units, p+ tap ring
     - units of 5 um by 5 um
     - 41.41 by 25.28
   * - ``pairblock``
     - a block of two nfet differential pairs, the right one mirrored, whose tails and rings
       are joined by met3 trunks (section "Assembling a block")
     - each pair's fingers 1 um wide and 0.5 um long, 4 fingers a device
     - 22.52 by 10.185
   * - ``pmirrorpair``
     - two matched pfet mirrors 1:4 in the shape of the detector's MP2/MP3 and MP2'/MP3',
       one 5 by 4 array of single-finger units whose four centroids coincide, n-well with an
       n+ tap ring (section "How the cells are drawn", "Mirror pair")
     - units 0.44 um wide and 0.5 um long, 2 in each diode and 8 in each output
     - 9.09 by 20.97

The outlines are the LEF sizes that ``make`` builds.

Describing a cell
-----------------

You describe a cell with one frozen dataclass of ``tekmatchcell.describe``: ``Mirror``,
``DiffPair``, ``ResArray``, ``CapArray`` or ``SwitchDevice``, each built from ``Mos`` (kind,
finger width, gate length) and ``Ring`` (tap width, clearance, net). The kinds of ``Mos``
are ``nfet``, ``pfet`` and ``pfet_lvt``, the low-threshold pfet. Every width, length,
finger count, row order, dummy count, ring width and pin side is a field with its unit.

Lengths are ``Length`` values in whole nanometres on the 5 nm grid, made with ``nm()`` or
``um()``. A bare number is never a length. A field given a number without its unit, a value
off the grid, or a zero or negative size raises ``UnitError`` naming the field. Currents,
resistances and capacitances carry their units the same way (``ua()``, ``kohm()``,
``ff()``).

A description also refuses what cannot be drawn matched. A mirror's, diff pair's or
resistor array's row order must hold the right number of each device and read the same
from both ends. A MIM array's order must close its core with one ring of dummy units and
give both capacitors one centroid in both directions. The error names the order and what is
wrong with it.

Each primitive's module offers ``describe()``, which picks the order for you:

.. code-block:: python

   from tekmatchcell.describe import Mos, Ring
   from tekmatchcell.primitives import mirror
   from tekmatchcell.units import nm

   cell = mirror.describe("nmirror3", Mos("nfet", nm(3100), nm(4190)), 3,
                          Ring(nm(290), nm(300), "vss"))

Sizing the examples
-------------------

The sizing code, ``blocks/primitives/sizing.py``, turns targets into descriptions. You
print what it chose with ``.venv/bin/python blocks/primitives/sizing.py``.

Transistors
~~~~~~~~~~~

Each unit device is sized from three targets, its current, its gm/Id and the mismatch
aimed at.

- The mismatch of a mirror's ratio is sigma(dI/I) = (gm/Id) A_VGS sqrt(1/A_diode +
  1/A_output), where A is a device's gate area. The output of a 1:N mirror has N units, so
  the bracket is (1 + 1/N) / A_unit. A diff pair's input offset is
  sigma(dVgs) = A_VGS sqrt(2 / A_device).
- The current density comes from the square law, W/L = 2 Id / (KP Vov^2) with
  Vov = 2 / (gm/Id). KP is an estimate for sizing only (nfet 270 uA/V^2, pfet
  70 uA/V^2). The benches, not this estimate, judge the result.
- The gate area and W/L give W and L. Each unit's width is split over its fingers, L is
  rounded to 10 nm and the finger width to the 5 nm grid.

A_VGS is the gate-voltage mismatch constant of a pair at equal current. ``make avt`` runs
``blocks/primitives/avt/pair.sp`` on 48 fixed-seed samples of a 2 um by 2 um pair at
10 uA, with the tt mismatch models at 27 C. Its run gave sigma(dVgs) of 2.77 mV for the
nfet and 4.54 mV for the pfet, so A_VGS = sigma sqrt(W L / 2) is 3.9 mV um and 6.4 mV um.

The mirrors aim at 0.5 % of ratio sigma at a gm/Id of 8 per volt, ``nmirror3`` at 25 uA
in and ``pmirror1`` at 50 uA. The diff pair aims at 0.9 mV of offset sigma, a third of
its stretch row, at 20 uA of tail current and a gm/Id of 12 per volt.

A mirror of ratio N needs every device's centroid on the row's centre. The row is built of
finger pairs that share a drain. The diode has p pairs and the output N p pairs, with p the
least count that lets the row read the same from both ends: one for even N, two for odd N.

Resistors and capacitors
~~~~~~~~~~~~~~~~~~~~~~~~

``rpair`` is a pair of four-unit resistors. Its 1 um width is none of the kit's
fixed widths, so Magic extracts the generic ``sky130_fd_pr__res_xhigh_po``. The kit's
mismatch model gives a unit sigma of 4.64 % um / sqrt(w l), that is 1.47 % for a
10 um^2 unit, 0.73 % for four in series and 1.04 % on the ratio of two resistors. The
stretch row's 0.5 % at 3 sigma would need about 1500 um^2 a resistor. The example does not
aim at it.

``mimpair`` has the arrangement of the detector's Cf/Cf', four units to each capacitor
inside a ring of dummy units. Its units are 5 um squares, and Cf's are 5.975 um squares.
The kit's model gives each unit sigma(dC/C) = 0.47 % um / sqrt(area), that is 0.094 % for
a 25 um^2 unit, 0.047 % for a capacitor of four units and 0.066 % on the ratio. Three
sigma is 0.20 %, under the stretch row's 0.3 %.

``nswitch`` is the switch primitive's example, 40 um of 0.15 um nfet with 1 um by 10 um
gate and body resistors. The SPDT switch sizes its own devices from this primitive.

How the cells are drawn
-----------------------

Every shape is a Manhattan rectangle in whole nanometres that knows the net it carries, so
the labels and the LEF come from the same drawing as the GDS. Each design rule that a
drawing step meets is a constant of ``tekmatchcell.tech.sky130`` (or ``sky130_mim``),
named after its SkyWater rule (``POLY_2``, ``LICON_5A``) and holding the rule's value in
nanometres. Only the rules that a drawing step uses are there.

MOS rows
  A row is a run of vertical poly fingers over one diffusion. Finger pairs share a drain,
  neighbouring pairs share a source, and dummy fingers close each end on the source net
  with their gates tied to the ring.

Low-threshold pfets
  A row of ``pfet_lvt`` fingers is a pfet row with lvtn over all of its diffusion, dummies
  too, 0.18 um past it on every side (lvtn.4b).

Guard rings
  A ring is tap, implant, licon, li, mcon and met1 all the way round. Round nfets and
  resistors it is p+ tap on the substrate. Round pfets it is n+ tap, and an n-well covers
  the ring and everything inside it.

Mirror
  Bottom to top, the source rail on met1 joined to the ring, the finger row, the gate bar,
  then one met2 rail for each signal net. Every drain reaches its rail by the same met1
  strip, so both devices see the same wiring.

Differential pair
  Bottom to top, the two drain rails on met2, the finger row, one gate bar a finger pair,
  then the gate rails and the tail rail on met2. Every drain strip crosses both drain rails
  and every gate strip both gate rails, so the wiring of A and B is alike. The dummies'
  gates reach the ring through li.

Resistor array
  Each unit is a vertical strip of p+ poly, a body under the resistor marker between two
  contact heads. The units of one resistor are joined in series, head to head, by met2
  links on tracks above and below the row. The two free heads of each resistor go to its
  port rails. The dummy units' heads are tied to the ring.

MIM array
  Each unit is a capm square on one met3 sheet, the shared bottom plate, with a via3 array
  and a met4 plate on top. Every channel between two columns carries two met4 tracks, cb on
  the left running down to the cb bus and ca on the right running up to the ca bus. An A
  unit reaches the ca track by a short stub and a B unit the cb track. Every channel holds
  both tracks whatever the order, so Ca and Cb see the same wiring. An order that turns into
  itself with A and B exchanged after half a turn (DABBAD over DBAABD) makes the wiring of
  Ca that of Cb turned half a turn. Each dummy's top plate reaches the bottom plate through
  a via3 beside it.

Mirror pair
  A ``MirrorPair`` (the detector's MP2, MP3, MP2' and MP3') is an array of single-finger
  units, one row of the order on each diffusion. A row reads a dummy, then for each two
  units S u D, an isolation finger, D u S, and a dummy again. The drains of two unlike units
  so face each other across an isolation finger whose gate is on the supply, and a dummy
  between two source strips parts the pairs and closes the ends. Every unit has a source
  strip of its own: with two units on one source strip, that strip's single contact carried
  twice the current, and the units in the middle of each row read about 2 % less than those
  at its ends in the extracted ``pmirrorpair`` (mirror bench at ff, -40 C, 2026-12-21). Above
  each row run four met2 rails, the two diodes' lowest, and every unit's drain and gate
  reach them by met1 strips that cross all four. One met3 column for each net joins its
  rails over all rows, the main path's on the west side and the replica's mirrored on the
  east. The isolation fingers are off pfets between two signal nets. The SPICE view lists
  them as ``MPiso`` lines, one for each pair of nets.

Single capacitor, resistor and diode
  A ``Capacitor`` of the detector (Cc, Cc', Cbyp) is its capm units in one row on one met3
  sheet, each with a via3 array and a met4 plate, the plates joined by a met4 bus that is
  the top port, and a met3 strip of the sheet as the bottom port, in a p+ tap ring on
  ``ring_net``. A ``Resistor`` is its res_xhigh_po units side by side in series, routed as
  the resistor array's, with no dummies since it matches nothing, in a p+ tap ring on its
  body net. A port on the body net runs over the ring's west side and drops onto it. A
  ``Diode`` is a diode-connected transistor drawn as a mirror whose row holds the diode
  alone. All three are drawn for blocks and have no example cell of their own, since the
  layout rule check judges matched groups only. Trial runs of ``signoff run --only
  drc,lvs`` on two examples of each (one MIM unit of 15.64 um and three of 10 um; five
  units of 1 by 20 um and one of 1 by 48.31 um to vss; 16 pfet pairs of 2 by 0.5 um and 2
  nfet pairs of 1 by 1 um) were clean on 2026-12-21. LVS also matched the 16 pfet pairs
  with the detector's form of that diode, 32 devices of one finger (m=32). CI does not run
  these trials.

Switch device
  From the inside out, the finger row, the p+ tap ring of the isolated p-well (the body
  node), the n-well ring over the deep n-well's edge with its n+ tap (``vdnw``), the two
  res_xhigh_po resistors in the substrate beside it, and the substrate's p+ ring on ``vss``
  round all. The gate rail runs to the gate resistor and the body ring to the body resistor
  on met2. The far heads of the resistors are the ports ``g`` and ``b``. The circuit is the
  thesis's body-floating switch device, section 3.2.3, figures 3-3 and 3-4.

Assembling a block
------------------

A block is made of placed primitives. ``tekmatchcell.block`` describes it with four kinds
of part.

.. list-table::
   :header-rows: 1

   * - part
     - what it holds
   * - ``Placed``
     - an instance name, a primitive's description, the lower left corner in nm on the 5 nm
       grid, and an orientation (``R0``, ``MX``, ``MY`` or ``R180``)
   * - ``Wire``
     - a net, a layer (met1 to met4) and a rectangle in nm
   * - ``Via``
     - a net, ``via1``, ``via2`` or ``via3``, and its centre; it draws the cut and a square
       pad on both of its metals, 0.5 um on met3 and met4 so that a pad alone keeps the
       least area of m3.6
   * - ``Block``
     - the instances, wires and vias, and the pins, each a ``Wire`` that the top cell
       labels as a port

You rename each primitive's nets to the block's nets before you place it, so that its own
rails already carry the block's names. ``block.trunk(net, pins, level)`` joins pins of one
net by a met3 trunk at one height with a drop of the same width and the same vias to each
pin, so that matched paths get alike wiring. ``block.path(net, layer, points)`` draws a
straight or bent run on one layer through its points, and ``block.stack(net, x, y, low,
high)`` the vias from one metal up to another at one place. ``block.draw`` places the drawings, refuses
overlapping instances, a wire or via that touches metal of another net, and a net whose
pins its wires and vias do not join, each by name, and then draws the wiring. A block
also names the pairs of nets that carry matched paths (``alike``, such as vdet and vref).
It refuses a pair whose wires differ in layers, in length on a layer by more than one grid
step, or in the count of vias of each kind. The block's
SPICE view (``spice.block``) lists each instance's devices under names prefixed by the
instance's name. In the top cell each port is a labelled pin. An instance's own port on
an inner net of the block keeps its name as a text label without a pin, so that the
extracted netlist names that net as the schematic does.

The power detector is the first block drawn this way (doc/power_detector.rst, "Layout").

``blocks/primitives/pairblock.py`` builds the example ``pairblock``: two nfet pairs side by
side, the right one mirrored, with the tail trunk above them and the vss trunk below. It is
signed off with the primitives, so DRC, LVS and the layout rule check judge the assembly on
every run.

Building the views
------------------

``make`` builds three views of every cell listed in ``blocks/primitives/sizing.py`` and of
the example block, all from its description in one pass of ``blocks/build_views.py``.

.. list-table::
   :header-rows: 1

   * - view
     - file
     - what it holds
   * - GDS
     - ``build/gds/CELL.gds``
     - the drawing, one top cell, a label and a pin shape for each port
   * - SPICE
     - ``build/spice/CELL.spice``
     - the subcircuit with the drawn W (total width), L and nf, and a ``* match:`` line
       naming each matched group
   * - LEF
     - ``build/lef/CELL.lef``
     - the cell's size, each port's metal as its PIN and all other metal as OBS

The SPICE and LEF views of the signed-off cells are committed under ``views/``, and
sign-off checks that the built ones equal them. When you change a cell on purpose, copy
the new views over the committed ones in the same commit.

Specification
-------------

The primitives are judged on their example instances, on the netlist that Magic extracts
from the drawn layout with resistance and capacitance. The corners are tt, ss with high R
and C, and ff with low R and C, each at -40, 27 and 125 C, at 1.8 V. Systematic errors are
binding at every corner. Mismatch rows run 40 fixed-seed samples at tt, 27 C, and are
stretch targets.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - kind
   * - ``mirror_ratio``
     - worst abs(Iout / (N Iin) - 1) over every mirror cell, output held at the diode's
       voltage
     - at most 1.0 %
     - binding
   * - ``diffpair_offset``
     - input-referred systematic offset of every diff pair with equal loads
     - within 0.5 mV either way
     - binding
   * - ``res_ratio``
     - worst ratio error between the matched resistors of every resistor array
     - at most 0.5 %
     - binding
   * - ``mim_ratio``
     - worst ratio error between the matched capacitors of every MIM array
     - at most 0.5 %
     - binding
   * - ``mirror_match``
     - signed ratio error of ``pmirror1``, mean plus and minus 3 sigma
     - within 2 % either way
     - stretch
   * - ``diffpair_match``
     - offset of ``ndiffpair``, mean plus and minus 3 sigma
     - within 3 mV either way
     - stretch
   * - ``res_match``
     - signed ratio error of ``rpair``, mean plus and minus 3 sigma
     - within 0.5 % either way
     - stretch
   * - ``mim_match``
     - signed ratio error of ``mimpair``, mean plus and minus 3 sigma
     - within 0.3 % either way
     - stretch
   * - ``diffpair_twice``
     - difference of the diff pair's offset measured by ngspice and by numpy on one run
     - at most 0.001 mV
     - own, binding
   * - ``switch_ron``
     - on-resistance of ``nswitch`` at a Vds of 10 mV, gate at VDD through its resistor
     - at most 20 ohm
     - own, stretch

Each row has a bench under ``benches/``, one operating point a corner.

- ``mirror.sp`` feeds each mirror its design current. A unity-gain buffer holds the output
  at the diode's voltage, and a 0 V source in that path reads the output current.
- ``diffpair.sp`` loads the pair with two equal 30 kohm resistors and holds inn at a 0.9 V
  common mode. A controlled source closes a loop from the outputs back to inp and nulls
  outp - outn, and the input difference it needs is the offset. ngspice prints it from a
  ``.meas`` as ``offset_mv_meas``. ``benches/diffpair_post.py`` reads the ``wrdata`` table of
  the same run with numpy and prints ``offset_mv`` and the difference of the two paths,
  ``offset_twice_mv``.
- ``resarray.sp`` puts 1.0 V on each resistor's p end and 0.5 V on its n end and reads both
  currents.
- ``mimarray.sp`` drives both top plates with 1 V of AC at 1 MHz and reads each
  capacitance from its source's current. The plates swing together, so the coupling between
  them carries no current.
- ``switchdev.sp`` drives the gate port at VDD and puts 10 mV from drain to source.
- ``match.sp`` holds all four circuits and prints the signed errors of one mismatch sample.

The readers of ``tekmatchcell.measure.ngspice`` read what a deck leaves behind, the
``wrdata`` tables and the ``name = value`` lines of its log. A missing, empty or garbled input
raises ``MeasureError``, never a zero.

Results
-------

All figures come from the signoff 1.6c run of ``signoff run signoff/primitives.toml`` on
2026-12-20 in issue 8, on 8 cores, after extraction, at the nine conditions. The run ended
in SIGNOFF PASS and took 10.9 s.

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - where
     - span over the nine conditions
     - status
   * - ``mirror_ratio``
     - 0.165 %
     - ``pmirror1``, ff, -40 C
     - ``pmirror1`` 0.124 to 0.165 %, ``nmirror3`` 0.017 to 0.026 %
     - met
   * - ``diffpair_offset``
     - -0.042 mV
     - ss, -40 C
     - -0.0423 to -0.0420 mV
     - met
   * - ``res_ratio``
     - 0.0019 %
     - ff, 125 C
     - 0.0014 to 0.0019 %
     - met
   * - ``mim_ratio``
     - 2e-12 %
     - ss
     - the two capacitors extract equal, 211 fF (ff) to 275 fF (ss)
     - met
   * - ``diffpair_twice``
     - 4e-8 mV
     - ff, 125 C
     - 1e-8 to 4e-8 mV
     - met
   * - ``mirror_match``
     - -1.53 %
     - tt, 27 C, 40 samples
     - -1.53 to +1.41 %
     - met, stretch
   * - ``diffpair_match``
     - -2.61 mV
     - tt, 27 C, 40 samples
     - -2.61 to +2.46 mV
     - met, stretch
   * - ``res_match``
     - 3.17 %
     - tt, 27 C, 40 samples
     - -3.14 to +3.17 %
     - missed, stretch
   * - ``mim_match``
     - 0.207 %
     - tt, 27 C, 40 samples
     - -0.188 to +0.207 %
     - met, stretch
   * - ``switch_ron``
     - 37.9 ohm
     - ff, 125 C
     - 23.4 to 37.9 ohm
     - missed, stretch

The run of issue 11 (``signoff run signoff/primitives.toml``, 2026-12-21, SIGNOFF PASS)
adds ``pdiffpair`` and ``pairblock``. ``pairblock`` has no bench. DRC, LVS and the layout
rule check judge it.

``pdiffpair`` was first drawn on the low-threshold pfet. It now uses the standard
``pfet_01v8`` at the same shape, because the specification allows only the four devices
named at the top of this page. The ring clears everything drawn inside it, and lvtn reached
0.055 um further than psdm on each side, so the outline narrows by 0.11 um. The figures
below come from the signoff 1.6c run of ``signoff run signoff/primitives.toml`` on
2026-12-21 on 8 cores, after the move. It took 27.5 s and ended in SIGNOFF PASS.

- ``diffpair_offset`` judges both pairs. ``pdiffpair`` gives 0.0799 to 0.0813 mV over the
  nine conditions, worst at ss, -40 C.
- The own stretch row ``pdiffpair_match`` (within 3 mV, as ``diffpair_match``) misses with
  -5.39 to +5.86 mV over 40 samples, half of what the low-threshold pair gave. The pair's
  20 um^2 a device give an A_VGS of about 5.9 mV um for the standard pfet, against the
  nfet's 3.9 mV um. In the detector an offset of the servo pair only moves the servo's
  level, which both paths share.
- The match bench draws each sample's mismatch in the order of its netlist, so changing
  the model of ``pdiffpair`` moved the samples of the cells after it. ``res_match`` reads
  -3.14 to +3.88 % and ``mim_match`` -0.130 to +0.132 %. Every other row reads as in the
  table and in the paragraph below.

The mirror pair ``pmirrorpair`` joined later in issue 11, and the ``mirror`` bench measures
both of its 1:4 mirrors. With it, ``mirror_ratio`` is worst at 0.491 % (the replica's
mirror, ff, -40 C) and spans 0.373 to 0.491 % over the nine conditions, in the
``signoff run signoff/primitives.toml`` of 2026-12-21 that ended in SIGNOFF PASS. The two
earlier mirrors read as in the table. The match bench does not hold the mirror pair, so the
mismatch rows are unchanged.

Two stretch rows miss in the run of issue 8, and three in the later runs.

- ``res_match`` misses as the sizing predicted. The resistors of ``rpair`` have 40 um^2
  each, and 0.5 % at 3 sigma would need about 1500 um^2.
- ``switch_ron`` misses its own bound of 20 ohm. The bound was set before the first run
  from a square-law estimate of 10.7 ohm (KP 270 uA/V^2, Vov 1.3 V), which leaves out
  velocity saturation, the fall of mobility at high gate drive, and the wiring.

``rpair`` measures 85.0 kohm a resistor at tt, 27 C, 72.3 kohm at ff and 97.7 kohm at ss.
In the ``match`` bench, ``nmirror3``'s signed ratio error has a sigma of 0.43 % over the
40 samples, against 0.5 % aimed at.

Crossings
---------

The supply range of the 1.8 V devices is 1.62 to 1.98 V. Before a block's corners count as
closed, each primitive bench runs once at four crossings of process, passives, supply and
temperature, on the extracted netlists. The crossings are corners of
``signoff/crossings/primitives.toml``, which CI does not run.

.. list-table::
   :header-rows: 1

   * - crossing
     - MOS
     - R and C
     - VDD
     - temperature
   * - ``slow_cold_low``
     - ss
     - high
     - 1.62 V
     - -40 C
   * - ``fast_hot_low``
     - ff
     - low
     - 1.62 V
     - 125 C
   * - ``slow_mos_fast_rc``
     - ss
     - low
     - 1.80 V
     - 27 C
   * - ``fast_mos_slow_rc``
     - ff
     - high
     - 1.80 V
     - 27 C

You run them all with ``make crossings-primitives``. For each crossing and bench it calls
``signoff sim signoff/crossings/primitives.toml BENCH --corner CROSSING --at temp=T``. The
``--at`` is needed because the included rows sweep the temperature over -40, 27 and
125 C, and that sweep replaces a corner's own temperature. The figures below come from that
command's run with signoff 1.6c and ngspice 45 on 2026-12-20 (issue 8), which took 2 min
5 s on 8 cores. ``match`` ran its 40 fixed-seed samples at each crossing.

.. list-table:: Systematic figures, one run each
   :header-rows: 1

   * - crossing
     - mirror ratio error, % (``pmirror1``, the worse cell)
     - diff pair offset, mV
     - ``diffpair_twice``, mV
     - resistor ratio error, %
     - MIM ratio error, %
     - ``switch_ron``, ohm
   * - limit
     - at most 1.0
     - within 0.5
     - at most 0.001
     - at most 0.5
     - at most 0.5
     - at most 20 (stretch)
   * - ``slow_cold_low``
     - 0.163
     - -0.0423
     - 2e-8
     - 0.0014
     - 2e-12
     - 29.4
   * - ``fast_hot_low``
     - 0.125
     - -0.0420
     - 5e-8
     - 0.0019
     - 1e-12
     - 40.3
   * - ``slow_mos_fast_rc``
     - 0.143
     - -0.0422
     - 1e-8
     - 0.0019
     - 1e-12
     - 31.2
   * - ``fast_mos_slow_rc``
     - 0.144
     - -0.0421
     - 3e-8
     - 0.0014
     - 2e-12
     - 27.6

.. list-table:: Mismatch, mean minus and plus 3 sigma of 40 samples (stretch rows)
   :header-rows: 1

   * - crossing
     - ``mirror_match``, %
     - ``diffpair_match``, mV
     - ``res_match``, %
     - ``mim_match``, %
   * - limit
     - within 2
     - within 3
     - within 0.5
     - within 0.3
   * - ``slow_cold_low``
     - -1.74 to +1.60
     - -2.61 to +2.46
     - -3.14 to +3.18
     - -0.188 to +0.206
   * - ``fast_hot_low``
     - -1.33 to +1.23
     - -2.61 to +2.45
     - -3.14 to +3.18
     - -0.188 to +0.206
   * - ``slow_mos_fast_rc``
     - -1.52 to +1.41
     - -2.61 to +2.46
     - -3.14 to +3.17
     - -0.188 to +0.206
   * - ``fast_mos_slow_rc``
     - -1.53 to +1.42
     - -2.61 to +2.45
     - -3.14 to +3.17
     - -0.188 to +0.206

Every binding row holds at every crossing, and no cell stops working. The two stretch rows
that miss at the nominal corners miss here too. ``switch_ron`` is worst at
``fast_hot_low`` (40.3 ohm), where the low supply leaves less gate drive than at any
nominal corner.

Three limits of these runs are worth knowing.

- The R and C corners reach the kit's resistor and MIM models only. Magic extracts one set
  of wiring resistance and capacitance, so the interconnect is the same at every crossing.
- The mirror bench holds each output at its diode's voltage, so the low supply does not
  test the mirrors' headroom. Their figures at 1.62 V equal those at 1.8 V to five digits.
- Mismatch at a crossing comes only from these ``signoff sim`` runs. A whole
  ``signoff run`` of the file takes mismatch at its typical corner only.

The pfet pair ``pdiffpair`` came later, in issue 11. On the standard ``pfet_01v8`` it ran at
the same four crossings with ``make crossings-primitives`` (signoff 1.6c, 2026-12-21,
3 min 17 s on 8 cores). Its offset is 0.083 mV at ``slow_cold_low``, 0.082 mV at
``fast_hot_low``, 0.081 mV at ``slow_mos_fast_rc`` and 0.080 mV at ``fast_mos_slow_rc``, and
``diffpair_twice`` stays at 4e-8 mV or less. The match bench gives its offset a sigma of
1.87 to 1.88 mV over the 40 samples at each crossing.

In the same run the other cells' systematic figures equal those above to the digits shown,
except ``ndiffpair``'s ``diffpair_twice`` at ``slow_mos_fast_rc``, which reads 1e-14 mV.
As at the nominal corners, the cells after ``pdiffpair`` take other mismatch samples.
``res_match`` reads -3.14 to +3.87 % at ``slow_mos_fast_rc`` and -3.14 to +3.88 % at the
other three crossings, and ``mim_match`` -0.129 to +0.132 % at all four.

The mirror pair ``pmirrorpair`` came in the same issue and ran at the four crossings with
``make crossings-primitives`` on 2026-12-21, with the ``mirror`` bench measuring both of
its 1:4 mirrors at 25 uA a diode. Its worse mirror, the replica's, reads 0.442 % at
``slow_cold_low``, 0.418 % at ``fast_hot_low``, 0.407 % at ``slow_mos_fast_rc`` and
0.454 % at ``fast_mos_slow_rc``, against 1.0 %. The other cells' figures in that run equal
those above to the digits shown. The n-way resistor array is not built yet. It runs at the crossings when it is added, and the
open row ``unbuilt:run:crossings_primitives`` names it until then.

The layout rule check
---------------------

The layout rule check reads the GDS view of a cell and its SPICE view, and tells you
whether the matched groups of the cell are placed as a matched layout must be. It checks
four rules. The order of each matched group must be common-centroid or interdigitated with
coinciding centroids, every row of a matched group must end in dummies, every device must
lie in a closed tap ring, and that ring must be of the tap type and on the net that the
device's body needs. It is not a DRC and not an LVS run. The kit's own decks do those.

Running the check
~~~~~~~~~~~~~~~~~

``make check-layout`` builds the views and checks each ``build/gds/CELL.gds`` with its
``build/spice/CELL.spice``. You can also check any pairs of files yourself::

    python -m tekmatchcell.layoutcheck GDS SPICE [GDS SPICE ...]

The check prints one line for each finding, or ``CELL: layout rule check clean`` for a cell
without findings. A finding line names the cell, the rule, the matched group, what is
wrong and where. This is the line for an n+ ring drawn round ``nmirror3``::

    nmirror3: (d) group diode,out: ring tap is n+ (all under nsdm); the nfet gates of diode, dummy, out need p+ (all under psdm) at (41.210, 3.387) um

An input that the check can't judge is an error. The check then prints
``layoutcheck: error:`` and the file's name on standard error.

.. list-table:: Exit status of the check
   :header-rows: 1

   * - status
     - meaning
   * - 0
     - every cell is clean
   * - 1
     - at least one finding, and no error
   * - 2
     - at least one error, or the arguments are not pairs of files

What the check reads
~~~~~~~~~~~~~~~~~~~~

The check reads the GDS alone, with KLayout's Python module ``klayout.db``. It never reads
the library's descriptions or drawings, so it judges what was written out and not what
was meant. From the SPICE view it reads the ``.subckt`` whose name is the GDS's top cell:
its ports, its ``X`` device lines, and its ``* match: NAME NAME ...`` comment lines. Each
``* match:`` line names one matched group by its instance names without the leading X.

.. list-table:: The devices that the check finds in the GDS
   :header-rows: 1

   * - device
     - shape
     - nets
   * - MOS finger
     - a gate, that is diff AND poly, under nsdm (nfet) or psdm (pfet)
     - gate, source and drain, one MOS3 device a gate, never combined
   * - poly resistor
     - a body, that is poly AND the poly resistor marker (66/13), one polygon a unit
     - the nets of the two contact heads, the conducting poly that touches the body
   * - MIM unit
     - one capm (89/44) polygon
     - top plate, the capm's net, and bottom plate, the net of the met3 under it

A tap ring is a hole of the merged tap layer. Its type is p+ when all of its tap lies under
psdm and none under nsdm, n+ when all lies under nsdm and none under psdm, and mixed
otherwise. Its net is the net of the tap.

How nets and devices are joined
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``klayout.db.LayoutToNetlist`` joins diffusion, tap, conducting poly, li, met1 to met4 and
capm through licon, mcon, via, via2 and via3. The text labels on li and met1 to met4 name
the nets. Conducting poly is poly NOT 66/13, so a resistor body never joins its two heads.
capm and met3 are separate conductors. A via3 on a capm joins the capm to met4 only, and a
via3 off every capm joins met3 to met4. The check probes the net of a resistor head at a
point inside the head, the two nets of a MIM unit at a point inside the capm, and the net
of a ring at a point inside its tap.

A finger joins the SPICE MOS line of its kind whose gate net is the finger's and whose
source and drain nets are the finger's, in either order. A resistor body joins the SPICE
poly resistor whose two nets are its two head nets, in either order, and whose w and l
are the body's sides within 5 nm. A capm joins the SPICE MIM line whose top net is the
capm's and whose bottom net is the met3's, with its w and l within 5 nm likewise. The size
tells apart chains whose ends are all unlabelled, such as the detector's target resistors,
which meet at inner nets.

A labelled net stands for the SPICE net of its name. An unlabelled net is learnt from the
SPICE. It may stand for a SPICE net that is no port and no label, once one SPICE device
alone fits the unit that carries it. The check repeats this until it learns nothing more,
so it follows a series chain ``r0 -> a_1 -> a_2 -> r1`` from its labelled ends.

MOS lines outside every ``* match:`` line that share their model and all four nets, such as
the dummies of two primitives placed in one block, are one class: a finger that fits them
joins the first of them. A MOS or MIM device of a ``* match:`` line is one device of its
group. Resistor units of one
``* match:`` line that share a net that is not a port (in series), or share both their nets
(in parallel), count as one resistor of the group.

Rows are read from the shapes. Fingers whose gates share one y span and one connected
diffusion form a row. Resistor bodies that share one y span form a row. capms that share
one centre y form a row of the MIM array, and those that share one centre x form a column.
Each row is ordered by x.

The rules
~~~~~~~~~

.. list-table:: The rules of the layout rule check
   :header-rows: 1

   * - rule
     - a finding is
     - place in the report
   * - \(a)
     - a matched group whose device centroids do not coincide, so that it is neither
       common-centroid nor interdigitated
     - the group's centroid
   * - \(b)
     - a row end that is not a dummy, in a row that holds a unit of a matched group. In a
       MIM array of two rows or more and two columns or more, a unit on the array's outer
       boundary that is not a dummy
     - the end unit's centre
   * - \(c)
     - a device that no closed tap ring encloses, that is a gate, a resistor body or a capm
     - the device. With no tap at all, one finding at the centre of the devices
   * - \(d)
     - a ring whose tap is not of the type that the devices it holds need, or whose net is
       not the body net that the SPICE gives those devices
     - the centre of the ring's hole

Rule (a) takes each device's centroid as the mean centre of all its units, over all rows.
The group is common-centroid when every device's centroid lies within 5 nm
(``CENTROID_TOLERANCE_NM``) of the group's centroid, in x and in y. The group is
interdigitated when, in every row, its units read as runs of one length that cycle through
all of its devices in one fixed order and come round at least once more (ABA, ABAB,
AABBAA), and its centroids coincide within the same 5 nm in x and in y. A group passes when
it is either. An interdigitated order therefore passes only where it is matched. ABA,
ABABA and ABAB over BABA pass. A single row ABAB fails, because A's centroid lies one run
west of B's. So do two rows ABAB over ABAB, ABAB over ABABA (one A more in the second row),
and an array whose rows each read ABAB but hold more A units in the upper rows. The
finding names the device whose centroid lies furthest off and its offset in x and in y.

Rule (b) calls a unit a dummy when it belongs to no matched group and its two nets (source
and drain, the two heads, or top and bottom) are the same. The first and the last unit of
each row that holds a matched unit must be dummies. A MIM array of two rows or more and two
columns or more that holds a matched unit must have a dummy in every unit of its first and
last row and of its first and last column. An array of one row or one column is a row.

Rule (c) merges the tap layer. The holes of the merged tap must together contain every
gate, every resistor body and every capm, each taken as its bounding box. A ring with a
gap of one grid step has no hole, so every device in it is found.

Rule (d) judges each device by its ring, the innermost closed ring that holds the device's
bounding box (the hole of least area). A ring that holds no device as its innermost ring
is not judged, such as the deep n-well ring of ``nswitch``.

.. list-table:: What rule (d) asks of the ring round each device
   :header-rows: 1

   * - device
     - tap type
     - ring net, from the SPICE
   * - nfet gate
     - p+
     - the bulk, the fourth net of the MOS line
   * - pfet gate
     - n+
     - the bulk, the fourth net of the MOS line
   * - resistor body
     - n+ when the body's centre lies on n-well, p+ otherwise
     - the third net of the resistor line. A line of two nets takes the ring port, as a
       MIM line does
   * - capm
     - n+ when the capm's centre lies on n-well, p+ otherwise
     - the ring port, the one port of the ``.subckt`` that no device line names

A labelled ring net stands for the SPICE net of its name. An unlabelled ring net stands for
the SPICE net that the join learnt for it from the device terminals on it, and for none if
no device terminal is on it. The check gives one finding for each ring and each tap type
that its devices need but it is not, and one for each ring and each body net that it does
not stand for. A cell with a MIM line, or a resistor line of two nets, whose ``.subckt`` has
no port that no device line names, or more than one, is an error, because the check can't
tell the ring net.

Errors
~~~~~~

The check stops with an error, and exit status 2, when it can't judge the cell. That
happens when the GDS is missing, empty or garbled, when it has no top cell or more than
one, or no device at all (no gate, no resistor body and no capm). It also happens on a gate
under neither implant or under both, a resistor body without two contact heads, a capm
with no met3 under it, or a tap ring whose net can't be probed. On the SPICE side it
happens when the file is missing, has no ``.subckt`` of the top cell's name, or has no
``* match:`` line. It happens as well when a device of the GDS joins no SPICE device or
can't be told from another, when a resistor or capacitor line's unit count (``m``, 1 if
not given) is not the number of GDS units that join it, when a matched device joins
nothing, and when rule (d) can't tell the ring net.

Test cases
~~~~~~~~~~

``tests/cases/layoutcheck_cases.py`` writes every case into a folder, a GDS and a SPICE file
each. ``tests/test_layoutcheck.py`` writes them into pytest's temporary folder and runs
``check_cell()`` on them, and the command line through a subprocess for its exit status and
its lines. You can write the cases yourself with
``python tests/cases/layoutcheck_cases.py FOLDER``. No GDS of a case is committed. A changed
mirror or resistor array is drawn by ``mirror.draw`` or ``resarray.draw`` from a
``SimpleNamespace`` copy of the real description, because the description dataclasses
refuse an order that isn't common-centroid. ``mimcase`` is a MIM array that the generator draws
directly with gdstk, capm units 4 um square at a 6 um pitch over one met3 sheet, in a p+ tap ring on
``vss``. Its rows are listed north to south.

.. list-table:: The mirrors (``nmirror3``, ``pmirror1``); CELL is either
   :header-rows: 1

   * - case
     - change from the signed-off cell
     - expected
   * - ``clean_CELL``
     - none
     - clean
   * - ``clean_south_CELL``, ``clean_dummies2_CELL``
     - pin side south; two dummy fingers at each row end
     - clean
   * - ``a_d_first_nmirror3``, ``a_d_last_nmirror3``
     - order DDOOOOOO and OOOOOODD
     - \(a)
   * - ``a_d_first_pmirror1``
     - order DDOO
     - \(a)
   * - ``a_dodo_pmirror1``
     - order DODO, whose runs cycle but whose diode centroid lies one finger pitch west
       of the group's (3310 nm in the check's finding)
     - \(a)
   * - ``b_no_dummy_CELL``
     - no dummies, no Xdummy line
     - \(b) at both row ends
   * - ``c_gap_SIDE_CELL``
     - the tap rect of one side (bottom, top, left, right) split by a 5 nm gap
     - \(c) at every gate
   * - ``c_no_tap_CELL``
     - every tap rect removed
     - \(c) once
   * - ``d_ntap_nmirror3``, ``d_ptap_pmirror1``
     - the ring's implant swapped, so an n+ ring round nfets and a p+ ring round pfets
     - \(d) once
   * - ``clean_implant_flush_nmirror3``
     - the ring's bottom psdm starts at the tap's lower edge
     - clean
   * - ``d_implant_short_nmirror3``
     - the ring's bottom psdm starts 5 nm above the tap's lower edge
     - \(d) once, a mixed tap
   * - ``d_body_nmirror3``, ``d_body_pmirror1``
     - the SPICE's bulks moved to a new port, vsub and vbody
     - \(d) once
   * - ``e_nf_nmirror3``
     - the SPICE gives Xout nf=10 for its 12 fingers
     - error (a listed miss)
   * - ``e_missing_gds``, ``e_empty_gds``, ``e_garbled_gds``, ``e_random_gds``,
       ``e_two_top_cells``, ``e_no_gate``
     - a broken GDS of ``nmirror3``
     - error naming the GDS
   * - ``e_missing_spice``, ``e_empty_spice``, ``e_no_match_line``, ``e_other_subckt``,
       ``e_nokit_net``
     - a broken SPICE of ``nmirror3``, the last with a net (nokit) that no finger carries
     - error naming the SPICE

.. list-table:: The resistor array ``rpair``
   :header-rows: 1

   * - case
     - change from the signed-off cell
     - expected
   * - ``clean_rpair``, ``clean_south_rpair``
     - none (order ABABBABA); pin side south
     - clean
   * - ``a_blocks_rpair``
     - order AAAABBBB
     - \(a)
   * - ``b_no_dummy_rpair``
     - no dummies, no Xrdummy line
     - \(b) at both ends
   * - ``c_gap_SIDE_rpair``, ``c_no_tap_rpair``
     - a 5 nm gap in one side of the ring; no tap
     - \(c) at every body; (c) once
   * - ``d_ntap_rpair``
     - the ring's psdm drawn as nsdm
     - \(d) once
   * - ``d_substrate_rpair``
     - the SPICE's third nets moved to a new port vsub
     - \(d) once
   * - ``e_nokit_head_rpair``
     - XRa1's net na renamed nokit in the SPICE
     - error naming the SPICE
   * - ``clean_parallel_rpair``
     - two resistors of two units each, ABBA, both between the ports p and n
     - clean (a listed miss)

.. list-table:: The MIM arrays ``mimcase`` (drawn directly) and ``mimpair`` (the sizing's)
   :header-rows: 1

   * - case
     - rows or change
     - expected
   * - ``clean_mimcase``
     - DDDD/DABD/DBAD/DDDD
     - clean
   * - ``clean_checker_mimcase``
     - DDDDDD/DABABD/DBABAD/DDDDDD, interdigitated with coinciding centroids
     - clean
   * - ``a_column_mimcase``
     - DDDD/DABD/DABD/DDDD
     - \(a)
   * - ``a_rows_mimcase``
     - DDDDDD/DABABD/DABABD/DDDDDD, A west of B in both rows
     - \(a)
   * - ``a_upper_mimcase``
     - DDDDDDD/DABABAD/DDBABDD/DDDDDDD, three A of four in the north row
     - \(a)
   * - ``a_extra_mimcase``
     - DDDDDDD/DABABDD/DABABAD/DDDDDDD, one A more in the south row
     - \(a)
   * - ``b_corners_mimcase``
     - ADDB/DABD/DBAD/BDDA
     - \(b) at the four corners
   * - ``c_gap_SIDE_mimcase``, ``c_no_tap_mimcase``
     - a 5 nm gap in one side of the ring; no tap
     - \(c) at every capm; (c) once
   * - ``d_ntap_mimcase``
     - an n+ ring, no n-well
     - \(d) once
   * - ``clean_nwell_mimcase``
     - an n+ ring, n-well under the array and the ring
     - clean
   * - ``d_ptap_nwell_mimcase``
     - a p+ ring, n-well under the array and the ring
     - \(d) once
   * - ``d_ring_bot_mimcase``, ``d_ring_unlabelled_mimcase``
     - the ring labelled bot; the ring without a label
     - \(d) once
   * - ``e_no_met3_mimcase``, ``e_count_mimcase``
     - no met3 under the capms; XCa m=3 for its 2 capms
     - error naming the GDS; error naming the SPICE
   * - ``e_no_ring_net_mimcase``
     - the SPICE without the vss port, so no port is left for the ring
     - error naming the SPICE
   * - ``clean_notch_mimcase``
     - unit (0, 0) an L-shaped capm, with a tap arm of the ring in its notch
     - clean (a listed miss)
   * - ``b_two_arrays_mimcase``
     - the clean array and a second one, DDDD/BADD/ABDD/DDDD, east of it on its own
       met3 sheet in the same ring
     - \(b) at the second array's A and B on its west edge (a listed miss)
   * - ``a_column_mimpair``
     - core DAABBD/DAABBD, A in the west half
     - \(a)
   * - ``c_gap_SIDE_mimpair``
     - a 5 nm gap in one side of the ring
     - \(c) at every capm
   * - ``d_ring_port_mimpair``
     - the SPICE's port vss renamed vsub
     - \(d) once

.. list-table:: The switch device ``nswitch``
   :header-rows: 1

   * - case
     - change from the signed-off cell
     - expected
   * - ``d_body_vss_nswitch``
     - the SPICE puts the bulks of Xm and Xdummy on vss. The outer ring is on vss, but the
       ring that holds the fingers is the p-well's ring on pw
     - \(d) once, at the p-well ring

Besides the cases, the tests judge every cell of the sizing, drawn and netlisted as the
build does, and all must be clean. They also try rule (a)'s decision on small rows written
in the test with units 1000 nm apart. Its limit of 5 nm holds both along a row (ABABA with an end
unit moved out by 25 nm passes, by 30 nm fails) and across rows (ABAB over BABA with one
unit moved north or south by 40 nm passes, by 48 nm fails).

Known weaknesses
~~~~~~~~~~~~~~~~

The check has three known weaknesses. Each has a case that the product code gets wrong,
kept in the tests as a strict expected failure and listed in ``tests/cases/MISSES.md``. A
fourth, every capm of a cell read as one array, is mended: capms within 2 um of each other
form one array, and each array that holds a matched group is judged by its own edge
(case ``b_two_arrays_mimcase``).

.. list-table:: Known weaknesses of the layout rule check
   :header-rows: 1

   * - weakness
     - case
     - expected failure
   * - The check never compares a MOS line's ``nf`` with the fingers that join it. A line
       with too few or too many fingers passes, and so does an unmatched MOS line that no
       finger joins.
     - ``e_nf_nmirror3``
     - ``test_mos_finger_count_is_compared_with_nf``
   * - Rules (c) and (d) judge each device by its bounding box. A device of another shape,
       inside its ring but with a box that crosses the ring's tap, gets a false finding.
     - ``clean_notch_mimcase``
     - ``test_ring_enclosure_is_judged_on_the_shape``
   * - Unlabelled internal nets are learnt from the SPICE. Where two of them are alike, as
       the middle nets of two resistors in parallel, the check can't tell them apart and
       stops with an error.
     - ``clean_parallel_rpair``
     - ``test_symmetric_internal_nets_are_joined``

Rule (d) has limits of its own, with no case. It judges the implant over the ring's tap,
not whether an n+ tap lies in n-well. It takes the ring net of a MIM line from the one port
that no device line names, so a cell with such a line and a second unused port, such as a
deep n-well port, is an error. In a block, where every port is named, it takes the one bulk
net of the nfet lines, the substrate's, and a block whose nfets have two bulk nets is an
error. Pieces of metal that carry the same label are one net by
name, so an open between two such pieces is not found.


What is not built yet
---------------------

These parts are open rows of ``signoff/pending`` or known limits of the cells.

- A resistor array of more than two matched resistors, with units in parallel as well as
  in series (``unbuilt:cell:resarray_n_way``). Today a ratio is set by units in series only.
- A diff pair with its own tail device. The tails of ``ndiffpair`` and ``pdiffpair`` are
  ports.
- The resistors of ``nswitch`` sit in the substrate beside the deep n-well, so their
  substrate terminal is ``vss``.
