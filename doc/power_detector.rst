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

RESULTS
