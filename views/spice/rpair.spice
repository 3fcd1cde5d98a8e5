* rpair: res_xhigh_po resistors A (4 units) and B (4 units) in series,
* row order ABABBABA, 1 dummy unit(s) at each end; written by tekmatchcell.views.spice
.subckt rpair pa na pb nb vss
* match: Ra1 Ra2 Ra3 Ra4 Rb1 Rb2 Rb3 Rb4
XRa1 na a_1 vss sky130_fd_pr__res_xhigh_po w=1 l=10
XRa2 a_2 a_1 vss sky130_fd_pr__res_xhigh_po w=1 l=10
XRa3 a_2 a_3 vss sky130_fd_pr__res_xhigh_po w=1 l=10
XRa4 pa a_3 vss sky130_fd_pr__res_xhigh_po w=1 l=10
XRb1 nb b_1 vss sky130_fd_pr__res_xhigh_po w=1 l=10
XRb2 b_2 b_1 vss sky130_fd_pr__res_xhigh_po w=1 l=10
XRb3 b_2 b_3 vss sky130_fd_pr__res_xhigh_po w=1 l=10
XRb4 pb b_3 vss sky130_fd_pr__res_xhigh_po w=1 l=10
Xrdummy1 vss vss vss sky130_fd_pr__res_xhigh_po w=1 l=10
Xrdummy2 vss vss vss sky130_fd_pr__res_xhigh_po w=1 l=10
.ends
