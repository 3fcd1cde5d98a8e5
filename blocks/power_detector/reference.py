"""Reference sweep record."""
from __future__ import annotations

import datetime
import sys
from pathlib import Path

FIGURES = ("log_error_db", "dr_db", "mdp_dbm")
CONDITIONS = {"tt": "tt_temp_27.0", "ss": "ss_temp_-40.0"}   # run folder of each condition


def figures_of(post_log: Path) -> dict[str, float]:
    """The post script's figures of one run, from its `name = value` lines."""
    if not post_log.is_file():
        raise SystemExit(f"reference: {post_log} is missing; did the reference sweep run?")
    found = {}
    for line in post_log.read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in FIGURES:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise SystemExit(f"reference: {post_log}: can't read {line!r}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SystemExit(f"reference: {post_log} has no {', '.join(missing)}")
    return found


def main(runs: Path, out: Path) -> None:
    print("reading the reference sweeps under", runs)
    by_condition = {}
    for name, folder in CONDITIONS.items():
        by_condition[name] = figures_of(runs / name / "spec" / "sweep" / folder / "post.log")
        print(name, " ".join(f"{k} = {v:.6g}" for k, v in by_condition[name].items()))
    lines = ["# Reference sweep of the power detector on its extracted netlist at tt, 27 C: 8 ps",
             "# step and 226 cycles a point, twice the signed-off bench's point length. Written by",
             f"# blocks/power_detector/reference.py from `make reference-detector` on {datetime.date.today()};",
             "# rerun that target after any change to the detector or its sweep. At ss, -40 C the same",
             "# run gave " + ", ".join(f"{k} = {v:.6g}" for k, v in by_condition["ss"].items()) + "."]
    lines += [f"{name} = {value:.9g}" for name, value in by_condition["tt"].items()]
    out.write_text("\n".join(lines) + "\n")
    print("wrote", out)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python -m blocks.power_detector.reference RUNS OUT")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
