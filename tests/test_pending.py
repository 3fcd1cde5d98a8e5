"""Met rows stay out of pending."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KEY = re.compile(r"[A-Za-z0-9_*-]+(:[A-Za-z0-9_*/.-]+){1,2}")


def rows(path: Path) -> dict[str, str]:
    """{key: reason} of a pending or met file."""
    found = {}
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not KEY.fullmatch(parts[0]):
            raise ValueError(f"{path.name}:{number}: not a row 'KEY reason': {line!r}")
        if parts[0] in found:
            raise ValueError(f"{path.name}:{number}: {parts[0]} is listed twice")
        found[parts[0]] = parts[1].strip()
    return found


def back_in_pending(met: Path, pending: Path) -> list[str]:
    return sorted(set(rows(met)) & set(rows(pending)))


def test_no_met_row_is_pending_again():
    assert back_in_pending(ROOT / "signoff" / "met", ROOT / "signoff" / "pending") == []


def test_a_met_row_back_in_pending_is_found(tmp_path):
    met, pending = tmp_path / "met", tmp_path / "pending"
    met.write_text("# met\nprimitives:spec:mirror_ratio  run A\n")
    pending.write_text("primitives:spec:res_ratio  not built\nprimitives:spec:mirror_ratio  again\n")
    assert back_in_pending(met, pending) == ["primitives:spec:mirror_ratio"]


def test_one_shared_row_among_unequal_lists_in_both_orders(tmp_path):
    short, long = tmp_path / "short", tmp_path / "long"
    short.write_text("a:spec:x  r\n")
    long.write_text("a:spec:y  r\na:spec:z  r\na:spec:x  r\n")
    assert back_in_pending(short, long) == back_in_pending(long, short) == ["a:spec:x"]


def test_a_row_without_reason_is_an_error(tmp_path):
    bad = tmp_path / "met"
    bad.write_text("primitives:spec:mirror_ratio\n")
    with pytest.raises(ValueError, match="not a row"):
        rows(bad)


def test_a_garbled_key_is_an_error(tmp_path):
    bad = tmp_path / "met"
    bad.write_text("mirror_ratio met in issue 2\n")
    with pytest.raises(ValueError, match="not a row"):
        rows(bad)


def test_a_missing_file_is_an_error(tmp_path):
    with pytest.raises(FileNotFoundError):
        rows(tmp_path / "nothing")


def test_every_met_row_names_its_run():
    for key, reason in rows(ROOT / "signoff" / "met").items():
        assert "run" in reason or "built in issue" in reason, key
