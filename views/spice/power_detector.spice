* power_detector: 2.4 GHz power detector, rectifier, replica and servo bias;
* written by tekmatchcell.views.spice
.subckt power_detector rfin vdet vref vdd vss
* rectifier MN1 and its replica MN1'
* match: MN1 MN1R
XMN1 mirror rfgate vss vss sky130_fd_pr__nfet_01v8 w=3.12 l=0.5 nf=4
XMN1R refmirror refgate vss vss sky130_fd_pr__nfet_01v8 w=3.12 l=0.5 nf=4
XMNdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=1.56 l=0.5 nf=2
* mirrors MP2/MP3 and MP2'/MP3'
* match: MP2 MP3 MP2R MP3R
XMP2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 nf=1 m=2
XMP3 vdet mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 nf=1 m=8
XMP2R refmirror refmirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 nf=1 m=2
XMP3R vref refmirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 nf=1 m=8
XMPdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 nf=1 m=8
* output resistors Rout and Rout'
* match: Rout1 Rout2 RoutR1 RoutR2
XRout1 vss rout_a_1 vss sky130_fd_pr__res_xhigh_po w=2 l=4.83
XRout2 vdet rout_a_1 vss sky130_fd_pr__res_xhigh_po w=2 l=4.83
XRoutR1 vss rout_b_1 vss sky130_fd_pr__res_xhigh_po w=2 l=4.83
XRoutR2 vref rout_b_1 vss sky130_fd_pr__res_xhigh_po w=2 l=4.83
XRoutdummy1 vss vss vss sky130_fd_pr__res_xhigh_po w=2 l=4.83
XRoutdummy2 vss vss vss sky130_fd_pr__res_xhigh_po w=2 l=4.83
* filter capacitors Cf and Cf'
* match: Cf CfR
XCf vdet vss sky130_fd_pr__cap_mim_m3_1 w=5.975 l=5.975 m=4
XCfR vref vss sky130_fd_pr__cap_mim_m3_1 w=5.975 l=5.975 m=4
XCfdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=5.975 l=5.975 m=16
* coupling capacitors Cc and Cc'
XCc rfin rfgate sky130_fd_pr__cap_mim_m3_1 w=25.605 l=25.605 m=1
XCcR refgate vss sky130_fd_pr__cap_mim_m3_1 w=25.605 l=25.605 m=1
* gate bias resistors Rb and Rb'
* match: Rb1 Rb2 RbR1 RbR2
XRb1 rfgate rb_a_1 vss sky130_fd_pr__res_xhigh_po w=2 l=0.92
XRb2 vbias rb_a_1 vss sky130_fd_pr__res_xhigh_po w=2 l=0.92
XRbR1 refgate rb_b_1 vss sky130_fd_pr__res_xhigh_po w=2 l=0.92
XRbR2 vbias rb_b_1 vss sky130_fd_pr__res_xhigh_po w=2 l=0.92
XRbdummy1 vss vss vss sky130_fd_pr__res_xhigh_po w=2 l=0.92
XRbdummy2 vss vss vss sky130_fd_pr__res_xhigh_po w=2 l=0.92
* servo: target divider, amplifier, its load and tail reference, vbias bypass
* match: Rtop1 Rtop2 Rbottom1
XRtop1 vtarget divider_a_1 vss sky130_fd_pr__res_xhigh_po w=1 l=40.26
XRtop2 vdd divider_a_1 vss sky130_fd_pr__res_xhigh_po w=1 l=40.26
XRbottom1 vss vtarget vss sky130_fd_pr__res_xhigh_po w=1 l=40.26
XRdivdummy1 vss vss vss sky130_fd_pr__res_xhigh_po w=1 l=40.26
XRdivdummy2 vss vss vss sky130_fd_pr__res_xhigh_po w=1 l=40.26
* match: MPtarget MPsense
XMPtarget ota vtarget tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4
XMPsense vbias vref tail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4
XMPampdummy tail vdd tail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2
* match: MNload MNout
XMNload ota ota vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4
XMNout vbias ota vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4
XMNloaddummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
* match: MPref MPtail
XMPref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4
XMPtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=4
XMPrefdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2
XRref1 vss pbias vss sky130_fd_pr__res_xhigh_po w=1 l=86.955
XCbyp vbias vss sky130_fd_pr__cap_mim_m3_1 w=31.475 l=31.475 m=1
.ends
