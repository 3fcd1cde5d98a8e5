* pmirrorpair: two matched pfet mirrors 1:4, rows DaABbD DABABD DABBAD DBABAD DbBAaD;
* written by tekmatchcell.views.spice
.subckt pmirrorpair in_a out_a in_b out_b vdd
* match: MP2 MP3 MP2R MP3R
XMP2 in_a in_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=2 mult=2
XMP3 out_a in_a vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=8 mult=8
XMP2R in_b in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=2 mult=2
XMP3R out_b in_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=8 mult=8
XMPdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=15 mult=15
XMPiso1 in_a vdd out_a vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=2 mult=2
XMPiso2 in_b vdd out_b vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=2 mult=2
XMPiso3 out_a vdd out_b vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=6 mult=6
.ends
