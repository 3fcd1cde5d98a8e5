square-law prediction of a rectifier's mean current rise, weak against strong inversion
* Second review of the plan, case 1. One nfet, W = 10 um, L = 0.5 um, drain held at 1.8 V,
* gate at vbias + vm*sin(2*pi*2.4GHz*t) with vm = 20 mV. The mean drain current over the
* last 40 RF cycles, less the DC current, is the rise; it is compared with
* gm^2*vm^2/(8*Id) (the plan's K = gm^2/(4*Id) form) and with (1/4)*(dgm/dVgs)*vm^2.
* Run: ngspice -b squarelaw_case1.sp (tt models, 27 C, reltol 1e-6), both biases in one run.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vbias=0.35 vm=0.02
.option reltol=1e-6 abstol=1e-15
Vdrain drain 0 1.8
Vgate gate 0 dc {vbias} sin({vbias} {vm} 2.4G)
XM1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
.control
set num_threads=1
foreach vb 0.35 0.90
  alterparam vbias = $vb
  reset
  * mean drain current with the RF on, over the last 40 cycles
  tran 2p 50n 33.333333n
  let itr = -i(vdrain)
  meas tran imean avg itr from=33.333333n to=50n
  set imean_text = "$&imean"
  * DC current and its first two derivatives from three DC points 5 mV apart
  let lo = $vb - 0.005
  let hi = $vb + 0.0051
  dc Vgate $&lo $&hi 0.005
  let id = -i(vdrain)
  let id0 = id[1]
  let gm = (id[2] - id[0]) / 0.01
  let dgm = (id[2] - 2 * id[1] + id[0]) / (0.005 * 0.005)
  let rise = $imean_text - id0
  let plan = gm * gm * 0.02 * 0.02 / (8 * id0)
  let general = 0.25 * dgm * 0.02 * 0.02
  let ratio_plan = rise / plan
  let ratio_general = rise / general
  let gmid = gm / id0
  let id_ua = id0 * 1e6
  echo "vbias = $vb"
  echo "id_ua = $&id_ua"
  echo "gm_over_id = $&gmid"
  echo "rise_over_plan = $&ratio_plan"
  echo "rise_over_general = $&ratio_general"
end
.endc
.end
