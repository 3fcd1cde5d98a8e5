* Power detector design parameters, the low-Vq redesign, included by its benches
* The figures come from python -m blocks.power_detector.sizing.

* Rectifier device XMN1, for the square-law prediction
.param rect_w=240 rect_l=0.3 rect_nf=40

* Start-up
.param t_start=3u drift_window=0.5u startup_hold=4u startup_window=1u

* Servo loop
.param tau_loop=20n
