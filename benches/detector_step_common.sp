* Power detector step bench, shared by the step decks of both designs

* Schedule
* Each state lasts a whole number of RF cycles, so both steps fall on zero crossings of the
* carrier. 480 cycles (200 ns) settle a time constant of up to 23 ns to 0.2 %, which covers
* any rise that the row's 50 ns allows, and leave the two level windows of 20 cycles.
.param freq=2.4e9 pin_dbm=0 rsource=50
.param off_cycles=48 on_cycles=480 after_cycles=480
.param t_on={off_cycles / freq} t_off={(off_cycles + on_cycles) / freq}
.param tstop={(off_cycles + on_cycles + after_cycles) / freq}
.csparam period={1 / freq} t_on={t_on} t_off={t_off} tstop={tstop}

Vsupply vdd 0 {vdd}
Bsource emf 0 V = (time >= t_on && time < t_off ? sqrt(8 * rsource * 1e-3 * pow(10, pin_dbm / 10)) : 0) * sin(2 * pi * freq * time)
Rsource emf rfin {rsource}
Xdut rfin vdet vref vdd 0 power_detector

.control
set num_threads=1
option reltol=1e-4
save v(vdet) v(vref)
tran 20p $&tstop 0 20p
set step_plot = $curplot
let y = v(vdet) - v(vref)
wrdata detector_step.txt v(vdet) v(vref)

* Levels
* The mean of y over the 20 RF cycles before the step on, the step off and the end, and over
* the 20 cycles before each of those, from the trapezoidal areas of the samples' segments.
let samples = length(time)
let segment_width = time[1, samples - 1] - time[0, samples - 2]
let segment_middle = (time[1, samples - 1] + time[0, samples - 2]) / 2
let segment_y = segment_width * (y[1, samples - 1] + y[0, samples - 2]) / 2
let width = 20 * period
let ends = 0 * vector(6)
let ends[0] = t_on
let ends[1] = t_on - width
let ends[2] = t_off
let ends[3] = t_off - width
let ends[4] = time[samples - 1]
let ends[5] = time[samples - 1] - width
let levels = 0 * vector(6)
let k = 0
while k < 6
  let inside = (segment_middle gt ends[k] - width) * (segment_middle lt ends[k])
  let levels[k] = mean(inside * segment_y) / mean(inside * segment_width)
  let k = k + 1
end
let low = levels[0]
let high = levels[2]
let final = levels[4]
let rise_step = high - low
let fall_step = final - high
let settled = (abs(low - levels[1]) le 2e-3 * abs(rise_step) + 10e-6)
let settled = settled * (abs(high - levels[3]) le 2e-3 * abs(rise_step) + 10e-6)
let settled = settled * (abs(final - levels[5]) le 2e-3 * abs(fall_step) + 10e-6)
let rise_10 = low + 0.1 * rise_step
let rise_90 = low + 0.9 * rise_step
let fall_10 = high + 0.1 * fall_step
let fall_90 = high + 0.9 * fall_step

* One-period running mean
* The carrier's ripple would otherwise decide the crossings. The running mean is the
* cumulative area on a uniform grid less the same area one RF period earlier, taken from a
* copy of the grid shifted by that period.
linearize y
set uniform_plot = $curplot
let cumulative = avg(y) * (vector(length(y)) + 1) * (time[1] - time[0])
setplot new
set shifted_plot = $curplot
let shifted_time = {$uniform_plot}.time + {$step_plot}.period
let shifted_cumulative = {$uniform_plot}.cumulative
setscale shifted_time
setplot $uniform_plot
let running = (cumulative - interpolate({$shifted_plot}.shifted_cumulative)) / period

* Edges
* The crossing levels reach meas as text of 6 digits, which moves a crossing by far less
* than a time step.
let rise_10 = {$step_plot}.rise_10
let rise_90 = {$step_plot}.rise_90
let fall_10 = {$step_plot}.fall_10
let fall_90 = {$step_plot}.fall_90
let t_on = {$step_plot}.t_on
let t_off = {$step_plot}.t_off
meas tran rise_start when running=$&rise_10 cross=1 from=$&t_on
meas tran rise_end when running=$&rise_90 cross=1 from=$&t_on
meas tran fall_start when running=$&fall_10 cross=1 from=$&t_off
meas tran fall_end when running=$&fall_90 cross=1 from=$&t_off
let settle_ns_meas = 1e9 * (rise_end - rise_start)
if fall_end - fall_start gt rise_end - rise_start
  let settle_ns_meas = 1e9 * (fall_end - fall_start)
end
let settled = {$step_plot}.settled
if settled
  print settle_ns_meas
else
  echo "settle_ns_meas = none"
end

* Schedule for the post script
setplot new
let step_on = {$step_plot}.t_on
let step_off = {$step_plot}.t_off
let rf_period = {$step_plot}.period
wrdata detector_step_schedule.txt step_on step_off rf_period
.endc
