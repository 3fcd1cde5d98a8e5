* Power detector operating point hints, the low-Vq redesign, included by its benches that
* start from an operating point (sweep, loaded, step)
.nodeset v(vdet)=0.07 v(vref)=0.07 v(xdut.vbias)=0.5 v(xdut.vtarget)=0.145 v(xdut.mirror)=0.145 v(xdut.refmirror)=0.145
