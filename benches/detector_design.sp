* Power detector design parameters, the drawn detector, included by every detector bench
* The figures come from python -m blocks.power_detector.sizing.

* Rectifier device XMN1, for the square-law prediction
.param rect_w=24 rect_l=0.3 rect_nf=8

* Start-up
* The offset bench ramps VDD in 100 ns and reads its figures at t_start, the start-up
* bench ramps it in 1 us and reads them 3 us after the ramp; each compares them with the
* value drift_window earlier to show that the bias has settled.
.param t_start=3u drift_window=0.5u startup_hold=4u startup_window=1u

* Servo loop
* tau_loop, 20 ns, stands for the loop: the pair's gm into Cbyp (10 pF), times the replica's
* gain gm(MN1') 4 Rout'. The replica's poles, Rout' Cf' and Rb' (Cc' + Cg), are 3 and
* 2.6 ns at tt and up to 3.9 ns at ss with high R and C; Rb' (Cc' + Cg) is 1.95 ns at ff
* with low R and C. Start-up is slew-bound instead: the tail's 8 uA charge Cbyp to vbias,
* and vref came within 0.1 % of its level 0.72 to 1.78 us after the ramp began in the
* schematic runs of doc/power_detector.rst, "The servo loop".
.param tau_loop=20n
