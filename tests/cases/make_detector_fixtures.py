"""Detector bench fixtures."""
import math
import sys
from pathlib import Path

import numpy as np

# Writes the detector_*.txt tables of tests/cases, read by tests/test_detector_benches.py.
# They are made-up tables in the layout of the decks' wrdata files, not simulations.
out = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent
NS = 1e-9
period, tau_max, length = 1 * NS, 1 * NS, 30 * NS
pins = np.arange(-30, 6, 1.0)
y = 0.015 * (pins + 31)                 # exactly linear, 15 mV/dB
supply = 100e-6 + 1e-6 * np.arange(36)  # A drawn; largest 135 uA at +5 dBm
vref, gate_dc = 0.6, 0.75
# rectifier: Iq 15 uA, d2Id/dVgs2 1.25e-3 A/V^2, Vq 0.6 V -> M Rout 40 kohm
K = 0.6 / 15e-6 * 0.25 * 1.25e-3         # 12.5 V^-1: predicted y = K Vm^2
vm = np.where(pins <= -24, np.sqrt(y / (0.9 * K)), 0.0)   # measured y = 0.9 x predicted

def row(*pairs):
    return " ".join(f"{v: .10e}" for pair in pairs for v in pair) + " \n"

lines = []
def sample(t, k, gate):
    lines.append(row((t, vref + y[k]), (t, vref), (t, -supply[k]), (t, gate)))

sample(0.0, 0, gate_dc)
for k in range(36):
    start = k * length
    if k > 0:
        sample(start + 1e-12, k, gate_dc)
    if vm[k] > 0:
        # 4 samples a cycle over the late window: the first harmonic is exact
        for n in range(81):
            t = start + length - 20 * period + n * period / 4
            sample(t, k, gate_dc + vm[k] * math.sin(2 * math.pi * n / 4))
    else:
        sample(start + length, k, gate_dc)
(out / "detector_sweep.txt").write_text("".join(lines))

y_meas = y.copy()
y_meas[20] += 0.02e-3   # -10 dBm: 0.02 mV apart
(out / "detector_points.txt").write_text("".join(
    row((p, k * length), (p, length), (p, period), (p, tau_max), (p, ym)) for k, (p, ym) in enumerate(zip(pins, y_meas))))
window = pins[(pins >= -18) & (pins <= 0)]
errors = np.where(window == -5, 0.01, 0.0)
(out / "detector_window.txt").write_text("".join(row((p, e)) for p, e in zip(window, errors)))
gates = [0.745, 0.75, 0.755]
currents = [14.5e-6 + 1.5625e-8, 15e-6, 15.5e-6 + 1.5625e-8]
(out / "detector_rectifier.txt").write_text("".join(row((g, i), (g, 0.6)) for g, i in zip(gates, currents)))

# step: y 0 -> 0.3 V ramp of 10 ns at 50 ns, back over 15 ns at 150 ns, to 250 ns; 1 ns samples
t = np.arange(0, 251) * NS
step = np.interp(t, [0, 50 * NS, 60 * NS, 150 * NS, 165 * NS, 250 * NS], [0, 0, 0.3, 0.3, 0, 0])
(out / "detector_step.txt").write_text("".join(row((ti, vref + s), (ti, vref)) for ti, s in zip(t, step)))
(out / "detector_step_schedule.txt").write_text(row((0, 50 * NS), (0, 150 * NS), (0, period)))

# servo: vref 600 mV until the step at 200 ns, up to 607.5 mV at 210 ns, down to its final
# 606 mV at 230 ns, held to 400 ns; level windows of 50 ns; 1 ns samples
t = np.arange(0, 401) * NS
servo = np.interp(t, [0, 200 * NS, 210 * NS, 230 * NS, 400 * NS], [0.6, 0.6, 0.6075, 0.606, 0.606])
(out / "detector_servo.txt").write_text("".join(row((ti, v)) for ti, v in zip(t, servo)))
(out / "detector_servo_schedule.txt").write_text(row((0, 200 * NS), (0, 50 * NS)))

# offset: a supply ramp settling at Vdet 601.5 mV and Vref 600.0 mV
ramp = [(0.0, 0.0, 0.0), (100e-9, 0.5, 0.49), (1e-6, 0.6012, 0.5999), (3e-6, 0.6015, 0.6)]
(out / "detector_offset.txt").write_text("".join(row((t, vdet), (t, vref)) for t, vdet, vref in ramp))
print("wrote the detector fixtures in", out)
