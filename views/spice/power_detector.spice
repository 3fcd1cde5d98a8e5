* power_detector: 2.4 GHz power detector, rectifier, replica and servo bias;
* written by tekmatchcell.views.spice
.subckt power_detector rfin vdet vref vdd vss
* rectifier MN1 and its replica MN1'
* match: MN1 MN1R
XMN1 mirror rfgate vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=8
XMN1R refmirror refgate vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=8
XMNdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 nf=2
* mirrors MP2/MP3 and MP2'/MP3'
* match: MP2 MP3 MP2R MP3R
XMP2 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=2 mult=2
XMP3 vdet mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=8 mult=8
XMP2R refmirror refmirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=2 mult=2
XMP3R vref refmirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=8 mult=8
XMPdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=15 mult=15
XMPiso1 mirror vdd vdet vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=2 mult=2
XMPiso2 refmirror vdd vref vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=2 mult=2
XMPiso3 vdet vdd vref vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 nf=1 m=6 mult=6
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
XCf vdet vss sky130_fd_pr__cap_mim_m3_1 w=5.975 l=5.975 m=4 mult=4
XCfR vref vss sky130_fd_pr__cap_mim_m3_1 w=5.975 l=5.975 m=4 mult=4
XCfdummy vss vss sky130_fd_pr__cap_mim_m3_1 w=5.975 l=5.975 m=16 mult=16
* coupling capacitors Cc and Cc'
XCc rfin rfgate sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 m=1
XCcR vss refgate sky130_fd_pr__cap_mim_m3_1 w=15.64 l=15.64 m=1
* gate bias resistors Rb and Rb'
* match: Rb1 Rb2 RbR1 RbR2
XRb1 rfgate rb_a_1 vss sky130_fd_pr__res_xhigh_po w=2 l=2.215
XRb2 vbias rb_a_1 vss sky130_fd_pr__res_xhigh_po w=2 l=2.215
XRbR1 refgate rb_b_1 vss sky130_fd_pr__res_xhigh_po w=2 l=2.215
XRbR2 vbias rb_b_1 vss sky130_fd_pr__res_xhigh_po w=2 l=2.215
XRbdummy1 vss vss vss sky130_fd_pr__res_xhigh_po w=2 l=2.215
XRbdummy2 vss vss vss sky130_fd_pr__res_xhigh_po w=2 l=2.215
* servo: target network, amplifier, its load and tail reference, vbias bypass
XMPdiode diode diode vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 m=32 mult=32
XMPdiodedummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 m=2 mult=2
XRdiode1 vss rdiode_1 vss sky130_fd_pr__res_xhigh_po w=1 l=120
XRdiode2 rdiode_1 diode vss sky130_fd_pr__res_xhigh_po w=1 l=120
XRupper1 vtarget rupper_1 vss sky130_fd_pr__res_xhigh_po w=1 l=116.425
XRupper2 rupper_1 rupper_2 vss sky130_fd_pr__res_xhigh_po w=1 l=116.425
XRupper3 rupper_2 rupper_3 vss sky130_fd_pr__res_xhigh_po w=1 l=116.425
XRupper4 rupper_3 rupper_4 vss sky130_fd_pr__res_xhigh_po w=1 l=116.425
XRupper5 rupper_4 rupper_5 vss sky130_fd_pr__res_xhigh_po w=1 l=116.425
XRupper6 rupper_5 rupper_6 vss sky130_fd_pr__res_xhigh_po w=1 l=116.425
XRupper7 rupper_6 vdd vss sky130_fd_pr__res_xhigh_po w=1 l=116.425
XRlink1 diode rlink_1 vss sky130_fd_pr__res_xhigh_po w=1 l=40.665
XRlink2 rlink_1 rlink_2 vss sky130_fd_pr__res_xhigh_po w=1 l=40.665
XRlink3 rlink_2 vtarget vss sky130_fd_pr__res_xhigh_po w=1 l=40.665
XRlower1 vss rlower_1 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower2 rlower_1 rlower_2 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower3 rlower_2 rlower_3 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower4 rlower_3 rlower_4 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower5 rlower_4 rlower_5 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower6 rlower_5 rlower_6 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower7 rlower_6 rlower_7 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower8 rlower_7 rlower_8 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower9 rlower_8 rlower_9 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower10 rlower_9 rlower_10 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower11 rlower_10 rlower_11 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower12 rlower_11 rlower_12 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower13 rlower_12 rlower_13 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower14 rlower_13 rlower_14 vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
XRlower15 rlower_14 vtarget vss sky130_fd_pr__res_xhigh_po w=1 l=113.185
* match: MPtarget MPsense
XMPtarget ota vtarget tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4
XMPsense vbias vref tail vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4
XMPampdummy tail vdd tail vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=2
* match: MNload MNout
XMNload ota ota vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4
XMNout vbias ota vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4
XMNloaddummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2
* match: MPref MPtail
XMPref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
XMPtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=4
XMPrefdummy vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 nf=2
XRref1 vss pbias vss sky130_fd_pr__res_xhigh_po w=1 l=48.31
XCbyp vbias vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56 m=1
.ends
