# Listed misses of the test cases

A case that fails on the product code stays in the tests, marked
`pytest.mark.xfail(strict=True, reason=...)`, and gets one line here: the test, the case,
what the product code does instead, and the run that showed it.

| test | case | what happens instead | run |
|------|------|----------------------|-----|

No layout rule check case is listed: in the run `.venv/bin/python -m pytest -q
tests/test_layoutcheck.py` that added the check, all 72 of its tests passed; in the run of
the same command that added resistor bodies and MIM units (rpair, mimcase, mimpair), all
108 passed.
