* Power detector sweep, shared by benches/detector_sweep.sp, benches/detector_loaded.sp and
* benches/detector_sweep_reference.sp
* Pin steps from -30 to +5 dBm in 1 dB steps within one transient. The source's EMF peak is
* sqrt(8 * 50 ohm * Pin) behind 50 ohm: the available power of a 50 ohm source, and equally
* the power in a 50 ohm load on rfin when the including deck adds that load. Each figure is
* measured here with let in the .control block (NAME_meas) and again by
* benches/detector_post.py with numpy on the wrdata tables (NAME). Definitions: the thesis,
* equation (2-1), and signoff/detector.limits.toml.

* Point schedule
* The including deck sets point_cycles, tau_max and tstep (benches/detector_schedule.sp),
* rect_w, rect_l and rect_nf (benches/detector_design.sp) and the nodeset (benches/detector_nodeset.sp).
.param freq=2.4e9 points=36 pin_first=-30 pin_step=1 rsource=50
.param period={1 / freq} tpoint={point_cycles / freq} tstop={points * point_cycles / freq}

.csparam freq={freq} points={points} pin_first={pin_first} pin_step={pin_step}
.csparam period={period} tpoint={tpoint} tstop={tstop} tau_max={tau_max} vdd_v={vdd} tstep={tstep}

* Supply, source and detector
Vsupply vdd 0 {vdd}
Bsource emf 0 V = sqrt(8 * rsource * 1e-3 * pow(10, (pin_first + pin_step * min(floor(time / tpoint), points - 1)) / 10)) * sin(2 * pi * freq * time)
Rsource emf rfin {rsource}
Xdut rfin vdet vref vdd 0 power_detector

* Window edges
* Two idle pulse sources put a breakpoint, and so a time step, on each edge of every point's
* late and early window (defined in the .control block).
Vedge_late edge_late 0 PULSE(0 1 {tpoint - 20 * period} {20 * period} 1p 1p {tpoint})
Vedge_early edge_early 0 PULSE(0 1 {tpoint - 3 * tau_max - 20 * period} {20 * period} 1p 1p {tpoint})

* Test copy of the rectifier, idle until the DC run after the transient
Vgate_test gate_test 0 0
Vdrain_test drain_test 0 0
Xrectifier_test drain_test gate_test 0 0 sky130_fd_pr__nfet_01v8 w={rect_w} l={rect_l} nf={rect_nf}

.control
set num_threads=1
option reltol=1e-4
save v(vdet) v(vref) i(Vsupply) v(xdut.rfgate) v(xdut.vbias) v(xdut.mirror) i(Vdrain_test)

* Quiescent point
op
set quiescent_plot = $curplot
let quiescent_vgs = v(xdut.vbias)
let quiescent_vds = v(xdut.mirror)
set quiescent_vgs_text = "$&quiescent_vgs"
set quiescent_vds_text = "$&quiescent_vds"

* Sweep
tran $&tstep $&tstop 0 $&tstep
set sweep_plot = $curplot
let quiescent_vdet = {$quiescent_plot}.v(vdet)
let y = v(vdet) - v(vref)
let supply = -i(Vsupply)
* The gate's first harmonic, of its swing about the quiescent bias
let gate_swing = v(xdut.rfgate) - {$quiescent_plot}.v(xdut.rfgate)
let gate_cos = gate_swing * cos(2 * pi * freq * time)
let gate_sin = gate_swing * sin(2 * pi * freq * time)

* Window means of each point
* The late window is the point's last 20 RF cycles. The early window is as long and ends
* 3 tau_max before the point's end. Each mean is the trapezoidal area of the segments
* between samples whose middle lies in the window, over their width. The edge sources put a
* sample on every edge, so the segments span the window exactly. meas is not used here: it
* reads its window from text of 6 digits, which misplaces an edge by up to 5 ps.
let pin_dbm = pin_first + pin_step * vector(points)
let start_s = tpoint * vector(points)
let length_s = tpoint + 0 * vector(points)
let period_s = period + 0 * vector(points)
let tau_max_s = tau_max + 0 * vector(points)
let y_late = 0 * vector(points)
let y_early = 0 * vector(points)
let supply_late = 0 * vector(points)
let gate_amplitude = 0 * vector(points)
let samples = length(time)
let segment_width = time[1, samples - 1] - time[0, samples - 2]
let segment_middle = (time[1, samples - 1] + time[0, samples - 2]) / 2
let segment_y = segment_width * (y[1, samples - 1] + y[0, samples - 2]) / 2
let segment_supply = segment_width * (supply[1, samples - 1] + supply[0, samples - 2]) / 2
let segment_cos = segment_width * (gate_cos[1, samples - 1] + gate_cos[0, samples - 2]) / 2
let segment_sin = segment_width * (gate_sin[1, samples - 1] + gate_sin[0, samples - 2]) / 2
let k = 0
while k < points
  let late_end = (k + 1) * tpoint
  let late = (segment_middle gt late_end - 20 * period) * (segment_middle lt late_end)
  let early = (segment_middle gt late_end - 3 * tau_max - 20 * period) * (segment_middle lt late_end - 3 * tau_max)
  let late_width = mean(late * segment_width)
  let y_late[k] = mean(late * segment_y) / late_width
  let y_early[k] = mean(early * segment_y) / mean(early * segment_width)
  let supply_late[k] = mean(late * segment_supply) / late_width
  let gate_amplitude[k] = 2 * sqrt(mean(late * segment_cos) ^ 2 + mean(late * segment_sin) ^ 2) / late_width
  let k = k + 1
end

* Settled points
let settled = abs(y_late - y_early) le (2e-3 * abs(y_late) + 10e-6 + 1e-12)
let unsettled_meas = points - mean(settled) * points

* Fixed window, -18 to 0 dBm, on y
let window_first = (-18 - pin_first) / pin_step
let window_last = (0 - pin_first) / pin_step
let window_pin = pin_dbm[window_first, window_last]
let window_y = y_late[window_first, window_last]
let spread = window_pin - mean(window_pin)
let slope = mean(spread * (window_y - mean(window_y))) / mean(spread * spread)
let window_line = mean(window_y) + slope * spread
* A point where the line is at or below 0 has an infinite log error, written as 1e30.
let window_log_error = 20 * log10(1 + abs((window_line - window_y) / window_line))
let window_log_error = (window_line gt 0) * window_log_error + (window_line le 0) * 1e30
let slope_mv_per_db_meas = 1e3 * slope

* Log error, range and mdp of y, y + 6 mV and y - 6 mV
* The search follows the specification: every window of consecutive settled points whose
* own line is above 0 and within 1 dB at each of its points qualifies, and each edge moves
* out, with the line held, to where the log error crosses 1 dB before the next point.
let shifts = 0 * vector(3)
let shifts[1] = 6e-3
let shifts[2] = -6e-3
* The 1 dB limit with the same round-off allowance as tekmatchcell.measure.detector
let limit = 1 + 1e-9
let log_error_db_meas = 0
let fixed_judged = 1
let dr_db_meas = 1e30
let mdp_dbm_meas = -1e30
let mdp_found = 1
let curve = 0
while curve < 3
  let yc = y_late + shifts[curve]

  * Fixed window
  let fixed_y = yc[window_first, window_last]
  let fixed_line = mean(fixed_y) + spread * mean(spread * (fixed_y - mean(fixed_y))) / mean(spread * spread)
  let fixed_settled = settled[window_first, window_last]
  if (vecmin(fixed_line) le 0) | (vecmin(fixed_settled) lt 1)
    let fixed_judged = 0
  else
    let fixed_error = vecmax(20 * log10(1 + abs((fixed_line - fixed_y) / fixed_line)))
    if fixed_error gt log_error_db_meas
      let log_error_db_meas = fixed_error
    end
  end

  * Qualifying windows
  let widest = 0
  let lowest = 1e30
  * nutmeg's continue does not return inside nested loops, so a flag ends the inner loop at
  * an unsettled point
  let first = 0
  while first < points - 1
    let last = first + 1
    let reach = settled[first]
    while (last < points) & reach
      let reach = settled[last]
      if reach
        let part_pin = pin_dbm[first, last]
        let part_y = yc[first, last]
        let part_spread = part_pin - mean(part_pin)
        let part_slope = mean(part_spread * (part_y - mean(part_y))) / mean(part_spread * part_spread)
        let part_intercept = mean(part_y) - part_slope * mean(part_pin)
        let part_line = part_intercept + part_slope * part_pin
        let qualifies = 0
        if vecmin(part_line) gt 0
          let part_error = 20 * log10(1 + abs((part_line - part_y) / part_line))
          if vecmax(part_error) le limit
            let qualifies = 1
          end
        end
        if qualifies
          * Lower edge
          let lower = pin_dbm[first]
          let outer = first - 1
          if outer ge 0
            let outer_line = part_intercept + part_slope * pin_dbm[outer]
            if (settled[outer] gt 0) & (outer_line gt 0)
              let outer_error = 20 * log10(1 + abs((outer_line - yc[outer]) / outer_line))
              if outer_error le limit
                let lower = pin_dbm[outer]
              else
                let fraction = (1 - part_error[0]) / (outer_error - part_error[0])
                if fraction lt 0
                  let fraction = 0
                end
                let lower = pin_dbm[first] - fraction * pin_step
              end
            end
          end
          * Upper edge
          let upper = pin_dbm[last]
          let outer = last + 1
          if outer lt points
            let outer_line = part_intercept + part_slope * pin_dbm[outer]
            if (settled[outer] gt 0) & (outer_line gt 0)
              let outer_error = 20 * log10(1 + abs((outer_line - yc[outer]) / outer_line))
              if outer_error le limit
                let upper = pin_dbm[outer]
              else
                let inner = last - first
                let fraction = (1 - part_error[inner]) / (outer_error - part_error[inner])
                if fraction lt 0
                  let fraction = 0
                end
                let upper = pin_dbm[last] + fraction * pin_step
              end
            end
          end
          let width = upper - lower
          if width gt widest
            let widest = width
          end
          if (width ge 18 - 1e-9) & (lower lt lowest)
            let lowest = lower
          end
        end
      end
      let last = last + 1
    end
    let first = first + 1
  end

  * Worst of the three curves
  if widest lt dr_db_meas
    let dr_db_meas = widest
  end
  if lowest gt 1e29
    let mdp_found = 0
  else
    if lowest gt mdp_dbm_meas
      let mdp_dbm_meas = lowest
    end
  end
  let curve = curve + 1
end

* Supply power
let power_mw_meas = 1e3 * vdd_v * vecmax(supply_late)

* Rectifier at its own operating point
* Drain current and its second derivative from three gate steps of 5 mV around the gate
* bias, with the drain at the quiescent voltage of MN1's drain.
alter Vdrain_test dc = $quiescent_vds_text
let gate_low = $quiescent_vgs_text - 5e-3
let gate_high = $quiescent_vgs_text + 5.1e-3
dc Vgate_test $&gate_low $&gate_high 5e-3
set rectifier_plot = $curplot
let drain_current = -i(Vdrain_test)
wrdata detector_rectifier.txt drain_current v(vdet)
setplot $sweep_plot
let rectifier_current = {$rectifier_plot}.drain_current
let rectifier_iq = rectifier_current[1]
let rectifier_d2 = (rectifier_current[2] - 2 * rectifier_current[1] + rectifier_current[0]) / (5e-3 * 5e-3)

* Square law at Pin <= -29 dBm
* The SDLA paper's equation (5) with G = 0 and the mean current rise (1/4) (d2Id/dVgs2) Vm^2,
* through M Rout = Vq / Iq. The ratio is the least-squares factor from predicted to measured y.
let low_last = (-29 - pin_first) / pin_step
let low_y = y_late[0, low_last]
let low_vm = gate_amplitude[0, low_last]
let predicted = quiescent_vdet / rectifier_iq * 0.25 * rectifier_d2 * low_vm * low_vm
let squarelaw_ratio_meas = mean(low_y * predicted) / mean(predicted * predicted)

* Figures
print unsettled_meas slope_mv_per_db_meas power_mw_meas squarelaw_ratio_meas
if fixed_judged
  print log_error_db_meas
else
  echo "log_error_db_meas = inf"
end
print dr_db_meas
if mdp_found
  print mdp_dbm_meas
else
  echo "mdp_dbm_meas = none"
end

* Tables for the post script
wrdata detector_sweep.txt v(vdet) v(vref) i(Vsupply) v(xdut.rfgate)
setplot new
let pin_dbm = {$sweep_plot}.pin_dbm
let start_s = {$sweep_plot}.start_s
let length_s = {$sweep_plot}.length_s
let period_s = {$sweep_plot}.period_s
let tau_max_s = {$sweep_plot}.tau_max_s
let y_meas = {$sweep_plot}.y_late
setscale pin_dbm
wrdata detector_points.txt start_s length_s period_s tau_max_s y_meas
setplot new
let window_pin = {$sweep_plot}.window_pin
let log_error_meas = {$sweep_plot}.window_log_error
setscale window_pin
wrdata detector_window.txt log_error_meas
.endc
