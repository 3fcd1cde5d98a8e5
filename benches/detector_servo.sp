power detector servo, step response of the bias loop
* The servo's stability at each condition, from outside the cell, so that the same deck runs
* on the extracted netlist where the loop can't be broken. The RF is off. VDD ramps from 0 to
* vdd and holds until the loop has settled, then steps up by vstep. The target network moves
* vtarget by about nine tenths of the step, and the servo moves vref after it. Figures:
* overshoot_pct_meas, the peak excursion of vref past its final change over that change,
* settle_ns_meas, the time from the step until vref stays within 2 % of its change, and
* step_mv_meas, the final change. benches/detector_post.py servo measures the same three
* with numpy (overshoot_pct, settle_ns, step_mv) on the wrdata tables.
* The step also reaches vref outside the loop, through the capacitance of the target's
* resistors and of the replica, before the loop can act. That is part of the figures.
.include detector_design.sp
.include detector_servo_common.sp
.end
