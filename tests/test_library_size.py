from pathlib import Path

from isochron.reports import LIBRARY_BUDGET, oversized

COMMITTED = sorted(Path("lib").rglob("*.lib"))


def test_every_committed_library_is_within_its_budget():
    assert len(COMMITTED) >= 8
    assert oversized(COMMITTED) == []


def test_a_byte_past_the_budget_fails(tmp_path):
    at, past = tmp_path / "at.lib", tmp_path / "past.lib"
    at.write_bytes(b"x" * LIBRARY_BUDGET)
    past.write_bytes(b"x" * (LIBRARY_BUDGET + 1))
    assert oversized([at]) == []
    assert oversized([past, at]) == [f"{past}: {LIBRARY_BUDGET + 1} bytes, past the budget of {LIBRARY_BUDGET} bytes"]


def test_a_missing_library_fails(tmp_path):
    assert "cannot be read" in oversized([tmp_path / "missing.lib"])[0]
