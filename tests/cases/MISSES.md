# Listed misses of the test cases

A case that fails on the product code stays in the tests, marked
`pytest.mark.xfail(strict=True, reason=...)`, and gets one line here: the test, the case,
what the product code does instead, and the run that showed it.

| test | case | what happens instead | run |
|------|------|----------------------|-----|
| `tests/test_layoutcheck.py::test_mos_finger_count_is_compared_with_nf` | `e_nf_nmirror3`: the SPICE gives Xout nf=10 (w=31) for the 12 fingers that the GDS joins to it | no error: the check never compares a MOS line's nf with the fingers that join it, so the cell is clean | `.venv/bin/python -m pytest -q -rx tests/test_layoutcheck.py`: XFAIL, DID NOT RAISE |
| `tests/test_layoutcheck.py::test_ring_enclosure_is_judged_on_the_shape` | `clean_notch_mimcase`: unit (0, 0) is an L-shaped capm; a tap arm of the ring reaches into its notch, 1 um clear of the capm | a (c) finding on that capm: rule (c) judges each device by its bounding box, which overlaps the arm | `.venv/bin/python -m pytest -q -rx tests/test_layoutcheck.py`: XFAIL, findings ['c'] |
| `tests/test_layoutcheck.py::test_symmetric_internal_nets_are_joined` | `clean_parallel_rpair`: two resistors of two units each (ABBA), both between the ports p and n, middle nets a_1 and b_1 unlabelled | LayoutCheckError "joins more than one SPICE device": unlabelled nets are learnt only where one SPICE device alone fits, and here either middle net fits either | `.venv/bin/python -m pytest -q -rx tests/test_layoutcheck.py`: XFAIL, LayoutCheckError |

The three layout rule check cases above are its known weaknesses. A fourth, the case
`b_two_arrays_mimcase` of `test_each_mim_array_has_its_own_edge`, passes since the check
splits the capm of a cell into arrays by their spacing (issue 11).
