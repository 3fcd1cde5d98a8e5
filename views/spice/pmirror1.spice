* pmirror1: pfet current mirror 1:1, row order DOOD,
* 1 dummy finger(s) at each row end; written by tekmatchcell.views.spice
.subckt pmirror1 in out vdd
* match: diode out
Xdiode in in vdd vdd sky130_fd_pr__pfet_01v8 w=69.24 l=3.03 nf=4
Xout out in vdd vdd sky130_fd_pr__pfet_01v8 w=69.24 l=3.03 nf=4
Xdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=34.62 l=3.03 nf=2
.ends
