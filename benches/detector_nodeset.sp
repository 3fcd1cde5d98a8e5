* Power detector operating point hints, the drawn detector, included by the benches that
* start from an operating point (sweep, loaded, step); the others start from a supply ramp.
* The operating point has spurious solutions: at ss, 125 C with no nodeset, and, in some
* mismatch samples of the first core with vdet and vref alone set, one with Vref hundreds of
* volts below ground. Setting the gate bias, the target and the diode's node as well finds the
* intended one (doc/design_review.rst, row A5).
.nodeset v(vdet)=1.0 v(vref)=1.0 v(xdut.vbias)=0.65 v(xdut.vtarget)=1.0 v(xdut.diode)=1.0
