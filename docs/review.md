# The project's review table

Each finding of the design review of the architecture (first round) that the work so far
touches, and the test or run that covers it. Findings of parts not built yet are listed
last, with the issue that will take them.

| finding | what the project does | covered by |
|---|---|---|
| B1: simulation time sets the cost | The primitives' benches are single operating points (the MIM bench one AC point). The whole `signoff run signoff/primitives.toml` took 6.5 s of wall time on 8 cores with the two mirrors (issue 2, run of 2026-12-20) and 9.2 s with all six cells, six benches at nine conditions and 40 match samples (issue 4, run of 2026-12-20); `.ci/run` on a clean clone took 33.5 s. | the closing notes of issues 2 to 4; `.ci/run` |
| B4: step 1 split | Issue 2 holds the central cells only: devices, guard ring, mirror, views, the `primitives` configuration, CI. The layout rule check and the diff pair are issue 3. | issues 2 and 3 |
| E3, B5: no fresh simulation in pytest | pytest tests the library, the views and the pending list on what it builds in memory; no test runs ngspice. | `tests/` |
| E4: a met row copied back | `signoff/met` lists every row met and dropped, with its run; a test fails when one is back in `signoff/pending`. | `tests/test_pending.py` |
| E5: measured twice, compared point by point | The diff pair's offset is measured by ngspice (`.meas`) and by numpy on the wrdata table of the same run; the project's own row `diffpair_twice` holds their difference to at most 0.001 mV at all nine conditions. | `benches/diffpair_post.py`, `tests/test_measure.py`, row `diffpair_twice` |
| (statement of work) a missing ring escapes R and C extraction | The layout rule check reads each GDS alone and reports a matched group out of order, a row end without a dummy, and gates outside every closed tap ring; a 5 nm gap opens a ring. MOS devices only so far; resistor bodies and MIM plates come with issue 4. | `make check-layout`, `tests/test_layoutcheck.py` |
| (primitives) a stretch row out of reach | `res_match` stays missed: the kit's res_xhigh_po mismatch coefficient (4.64 % um) gives 1.04 % a ratio for rpair's 40 um^2 a resistor, 3 sigma 3.1 %; 0.5 % would need about 1500 um^2 a resistor. The sizing code says so; the row prints its figure in every run. `mim_match` is met (3 sigma 0.21 %). | `blocks/primitives/sizing.py`, the signoff run of issue 4 |
| O5: model load time | signoff writes the model section as `.include` lines; a mirror bench run, models and all, took under a second. | the issue 2 signoff run |

Not touched yet: O1, O2, O3, O4, E2, B2, B3 (the detector: issues of the detector
design study and layout) and E1 (the switch: the SPDT issue). E5's window edges belong to
the detector's sweep and are not built yet.
