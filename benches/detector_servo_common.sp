* Power detector servo bench, shared by the servo decks of both designs

* Schedule
* The design file sets tau_loop, which stands for the loop. The hold before the step is
* 150 tau_loop, the time after it 50 tau_loop, and each level is the mean of vref over
* 10 tau_loop, compared with the mean over the 10 tau_loop before it. The time step is at
* most 0.25 ns, an eighth of the replica's fastest pole, Rb' (Cc' + Cg).
.param vstep=20m edge=1n tmax=0.25n
.param t_ramp=100n t_step={150 * tau_loop} window={10 * tau_loop} tstop={t_step + 50 * tau_loop}
.csparam t_step={t_step} window={window} tstop={tstop} tmax={tmax}

* Supply ramp, hold, step
* The state before the step is the end of a supply ramp, not a DC solution: the operating
* point has spurious solutions (benches/detector_offset.sp).
Vsupply vdd 0 dc {vdd} pwl(0 0 {t_ramp} {vdd} {t_step} {vdd} {t_step + edge} {vdd + vstep})
Vsource emf 0 0
Rsource emf rfin 50
Xdut rfin vdet vref vdd 0 power_detector

.control
set num_threads=1
option reltol=1e-4
save v(vref)
tran $&tmax $&tstop 0 $&tmax
set servo_plot = $curplot
wrdata detector_servo.txt v(vref)

* Levels
* Each level must agree with the window before it within 0.5 % of the change; a loop still
* moving there can't be judged, and the figures print none.
let before_start = t_step - window
meas tran before_level avg v(vref) from=$&before_start to=$&t_step
let early_end = t_step - window
let early_start = t_step - 2 * window
meas tran before_early avg v(vref) from=$&early_start to=$&early_end
let late_start = tstop - window
meas tran final_level avg v(vref) from=$&late_start to=$&tstop
let early_end = tstop - window
let early_start = tstop - 2 * window
meas tran final_early avg v(vref) from=$&early_start to=$&early_end
let change = final_level - before_level
let settled = (abs(before_level - before_early) le 5e-3 * abs(change))
let settled = settled * (abs(final_level - final_early) le 5e-3 * abs(change))

* Overshoot and settling
* vref as a fraction of its change from the level before the step: the peak past 1, and
* the last time it crosses into the band 1 +- 0.02.
let fraction = (v(vref) - before_level) / change
let distance = abs(fraction - 1)
meas tran peak_fraction max fraction from=$&t_step to=$&tstop
meas tran settle_end when distance=0.02 cross=last from=$&t_step to=$&tstop
let overshoot_pct_meas = 100 * (peak_fraction - 1)
if overshoot_pct_meas lt 0
  let overshoot_pct_meas = 0
end
let settle_ns_meas = 1e9 * (settle_end - t_step)
let step_mv_meas = 1e3 * change
if settled
  print overshoot_pct_meas settle_ns_meas step_mv_meas
else
  echo "overshoot_pct_meas = none"
  echo "settle_ns_meas = none"
  echo "step_mv_meas = none"
end

* Schedule for the post script
setplot new
let step_time = {$servo_plot}.t_step
let level_window = {$servo_plot}.window
wrdata detector_servo_schedule.txt step_time level_window
.endc
