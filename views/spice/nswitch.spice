* nswitch: nfet RF switch device, 8 fingers in a deep n-well isolated p-well,
* gate and body fed through res_xhigh_po resistors; written by tekmatchcell.views.spice
.subckt nswitch d s g b vdnw vss
* match: m
Xm d gint s pw sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
Xdummy s pw s pw sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
XRgate gint g vss sky130_fd_pr__res_xhigh_po w=1 l=10
XRbody pw b vss sky130_fd_pr__res_xhigh_po w=1 l=10
.ends
