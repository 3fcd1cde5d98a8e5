# tekmatchcell

Matched layout primitives for the SKY130 1.8 V devices (`sky130_fd_pr__nfet_01v8`,
`__pfet_01v8`, `__res_xhigh_po`, `__cap_mim_m3_1`), and the 2.4 GHz blocks built from
them: an RF power detector for output-power monitoring and a transmit/receive SPDT switch.
The library draws its own devices with gdstk; no kit cell or PCell is copied.

## Set-up and test

Two commands set up a fresh machine and test it:

    make          # every view of every cell: build/gds, build/spice, build/lef
    make test     # the views, pytest, `signoff run` on every configuration, then signoff/pending

`make` creates the project's venv (`.venv`, with gdstk, numpy and pytest) on first use.
CI runs `.ci/run`, which installs what the project uses and calls `make test`.

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`). It runs DRC (the kit's KLayout
  deck and Magic's full rules), LVS with sizes (Magic and netgen), extraction, the
  benches over corners and mismatch, and the other checks of each configuration in
  `signoff/`. **Only a last line `SIGNOFF PASS` is signed off.** `SIGNOFF OPEN` means that
  everything that failed is on the list of open items, `signoff/pending`.
- ngspice, Magic, netgen and KLayout, which `signoff` drives, and the sky130A kit under
  `$PDK_ROOT`.
- Python 3.11 with venv; make.

## What is here

| path | what |
|---|---|
| `src/tekmatchcell/` | the library: units, cell descriptions, SKY130 rules, drawing steps, primitives, views |
| `blocks/` | sizing code of the primitives and of the power detector, and the build entry (`blocks/build_views.py`) that writes every cell's views |
| `benches/` | ngspice decks, one per `[[bench]]` of a configuration |
| `signoff/` | configurations (`primitives.toml`, `detector.toml`), the locked limits, `pending` and `met`; `signoff/crossings/` holds the supply crossings (`make crossings-primitives`), `signoff/reference/` the detector's reference sweep (`make reference-detector`) and `signoff/redesign/` the low-Vq redesign on the schematic (`make redesign-detector`), which CI does not run |
| `views/` | committed LEF and SPICE of the signed-off cells, checked equal to the built ones |
| `tests/` | pytest; `tests/cases` written here, `tests/fixtures` taken from elsewhere |
| `doc/primitives.rst` | the user guide of the primitives: descriptions, sizing, views, specification, results, crossings, the layout rule check |
| `doc/power_detector.rst` | the user guide of the power detector: circuit, ports, sizing, layout, figure definitions, results |
| `doc/power_detector_study.rst` | the power detector's budgets, design studies and trials, each with its run |
| `doc/design_review.rst` | each design-review finding, its fix, and the test or run that covers it |

## Signed-off cells

| cell | what | device size | outline |
|---|---|---|---|
| `nmirror3` | nfet current mirror 1:3, row ODOOOODO, one dummy at each end, p+ tap ring | fingers 3.10 um wide by 4.19 um long, 4 fingers a unit | 82.42 um by 6.775 um |
| `pmirror1` | pfet current mirror 1:1, row DOOD, n-well with n+ tap ring | fingers 17.31 um wide by 3.03 um long, 4 fingers a unit | 35.17 um by 21.095 um |
| `ndiffpair` | nfet differential pair, row ABBA, one gate bar a finger pair, p+ tap ring; the tail is a port | fingers 2.50 um wide by 3.75 um long, 4 fingers a device | 42.26 um by 7.155 um |
| `pdiffpair` | pfet differential pair (the detector's servo pair shape), row ABBA, n-well with n+ tap ring; the tail is a port | fingers 5 um wide by 1 um long, 4 fingers a device | 14.87 um by 9.595 um |
| `rpair` | two res_xhigh_po resistors of four units each in series, row ABABBABA, one dummy unit at each end, p+ tap ring | units 1 um wide with a 10 um body | 15.73 um by 19.84 um |
| `nswitch` | RF switch nfet in a deep n-well isolated p-well, res_xhigh_po gate and body resistors, n-well ring with n+ tap, p+ substrate ring | 8 fingers 5 um wide by 0.15 um long; resistors 1 um wide with a 10 um body | 15.80 um by 17.165 um |
| `mimpair` | two MIM capacitors of four units each, ABBA over BAAB inside a ring of dummy units, p+ tap ring | units of 5 um by 5 um | 41.41 um by 25.28 um |
| `pairblock` | a block of two nfet differential pairs, the right one mirrored, tails and rings joined by met3 trunks | each pair's fingers 1 um wide by 0.5 um long, 4 fingers a device | 22.52 um by 10.185 um |
| `pmirrorpair` | two matched pfet mirrors 1:4 (the detector's MP2/MP3 and MP2'/MP3' shape), a 5 by 4 array of single-finger units with one centroid, n-well with n+ tap ring | units 0.44 um wide by 0.5 um long | 9.09 um by 20.97 um |

The power detector, `power_detector`, is laid out whole (219.83 um by 133.14 um) and
clean in DRC, LVS and the layout rule check; its rows are judged on the extracted netlist,
and those it does not meet yet stand in `signoff/pending` (`doc/power_detector.rst`).

Their figures, with the run that made each, are in `doc/primitives.rst`; the rows they
met are in `signoff/met`.
