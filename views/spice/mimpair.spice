* mimpair: two matched sky130_fd_pr__cap_mim_m3_1 capacitors of 4 units each, array DDDDDD/DABBAD/DBAABD/DDDDDD,
* 16 dummy units with their top plates on bot; written by tekmatchcell.views.spice
.subckt mimpair ca cb bot vss
* match: Ca Cb
XCa ca bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4
XCb cb bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=4 mult=4
XCdummy bot bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=16 mult=16
.ends
