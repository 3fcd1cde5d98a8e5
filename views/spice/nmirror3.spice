* nmirror3: nfet current mirror 1:3, row order ODOOOODO,
* 1 dummy finger(s) at each row end; written by tekmatchcell.views.spice
.subckt nmirror3 in out vss
* match: diode out
Xdiode in in vss vss sky130_fd_pr__nfet_01v8 w=12.4 l=4.19 nf=4
Xout out in vss vss sky130_fd_pr__nfet_01v8 w=37.2 l=4.19 nf=12
Xdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=6.2 l=4.19 nf=2
.ends
