* pdiffpair: pfet differential pair, row order ABBA,
* 1 dummy finger(s) at each row end; written by tekmatchcell.views.spice
.subckt pdiffpair inp inn outp outn tail vdd
* match: a b
Xa outn inp tail vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
Xb outp inn tail vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
Xdummy tail vdd tail vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
.ends
