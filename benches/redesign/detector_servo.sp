power detector servo, step response of the bias loop, low-Vq redesign
* Own row servo_overshoot, on the schematic. The servo holds the replica's drain at a share
* of VDD, so a step of VDD moves the drain's target by that share and Iq with the pfet's Vsg;
* vref follows both.
.include detector_design.sp
.include ../detector_servo_common.sp
.end
