#!/usr/bin/env bash
# Gate-voltage mismatch constants A_VGS
# One run folder a sample, one ngspice thread each, 4 samples at a time.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/avt}
mkdir -p "$out"
for seed in $(seq 1 48); do
  mkdir -p "$out/seed_$seed"
  sed "s/SEED/$seed/" "$here/pair.sp" > "$out/seed_$seed/pair.sp"
done
ls -d "$out"/seed_* | xargs -P 4 -I{} sh -c 'cd {} && ngspice -b pair.sp > run.log 2>&1'
cat "$out"/seed_*/run.log | grep -E '^dvgs_[np]_mv = ' | python3 -c '
import math, statistics, sys
samples = {}
for line in sys.stdin:
    name, _, value = line.split()
    samples.setdefault(name, []).append(float(value))
if sorted(samples) != ["dvgs_n_mv", "dvgs_p_mv"] or any(len(v) != 48 for v in samples.values()):
    sys.exit("avt: a sample run printed no value; see the run folders")
for name, values in sorted(samples.items()):
    sigma = statistics.pstdev(values)
    print(f"{name}: sigma = {sigma:.3f} mV, a_vgs_mv_um = {sigma * math.sqrt(2 * 2 / 2):.2f}")
'
