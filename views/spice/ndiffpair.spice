* ndiffpair: nfet differential pair, row order ABBA,
* 1 dummy finger(s) at each row end; written by tekmatchcell.views.spice
.subckt ndiffpair inp inn outp outn tail vss
* match: a b
Xa outn inp tail vss sky130_fd_pr__nfet_01v8 w=10 l=3.75 nf=4
Xb outp inn tail vss sky130_fd_pr__nfet_01v8 w=10 l=3.75 nf=4
Xdummy tail vss tail vss sky130_fd_pr__nfet_01v8 w=5 l=3.75 nf=2
.ends
