"""The benchmark's ngspice time: counted per job, summed per corner."""

from types import SimpleNamespace

import pytest

from isochron import bench_report
from isochron import pool as workers


class _Session:
    def __init__(self):
        self.seconds = 10.0


@pytest.fixture
def worker(monkeypatch):
    session = _Session()
    monkeypatch.setitem(workers._worker, "bench", SimpleNamespace(session=session))
    return session


def _job_spending(session, seconds, result):
    def job(argument):
        session.seconds += seconds
        return result
    return workers.counted(job)


def test_counted_job_reports_the_ngspice_seconds_of_its_call_for_each_kind_of_result(worker):
    assert _job_spending(worker, 1.5, {"runs": 3})(None) == {"runs": 3, "spice_seconds": 1.5}
    assert _job_spending(worker, 0.25, ("edge", 0, 2, 0.5))(None) == ("edge", 0, 2, 0.5, 0.25)
    result = _job_spending(worker, 2.0, SimpleNamespace(runs=4))(None)
    assert result.spice_seconds == 2.0
    # the session's earlier total does not leak into the next job
    assert _job_spending(worker, 0.0, {"runs": 0})(None)["spice_seconds"] == 0.0


def test_bench_table_sums_each_corner_and_divides_ngspice_time_by_wall_time():
    rows = [("tt_1p20V_25C", "driver edges and capacitor sweeps", 100, 10.0, 30.0, 20.0),
            ("tt_1p20V_25C", "sg13g2_inv_1", 300, 30.0, 100.0, 90.0),
            ("ff_1p26V_m40C", "sg13g2_inv_1", 200, 20.0, 50.0, 40.0)]
    text = bench_report.bench_markdown(rows, 8, "isochron bench")
    lines = text.splitlines()
    # 20 s of ngspice over 10 s of wall time, 200 ms per run
    assert "| tt_1p20V_25C | driver edges and capacitor sweeps | 100 | 10.0 | 30.0 | 20.0 | 200 | 2.00 |" in lines
    # the corner's sum: 400 runs, 40 s of wall time, 110 s of ngspice, 275 ms per run
    assert "| tt_1p20V_25C | **corner** | 400 | 40.0 | 130.0 | 110.0 | 275 | 2.75 |" in lines
    assert "| ff_1p26V_m40C | **corner** | 200 | 20.0 | 50.0 | 40.0 | 200 | 2.00 |" in lines
    assert lines.index("| tt_1p20V_25C | **corner** | 400 | 40.0 | 130.0 | 110.0 | 275 | 2.75 |") < \
        lines.index("| ff_1p26V_m40C | sg13g2_inv_1 | 200 | 20.0 | 50.0 | 40.0 | 200 | 2.00 |")


def test_fill_comparison_pairs_a_corner_with_its_full_grid_run():
    rows = [("tt_1p20V_25C", "sg13g2_inv_1", 300, 30.0, 0.0, 0.0),
            ("tt_1p20V_25C", "sg13g2_buf_8", 100, 10.0, 0.0, 0.0),
            ("ff_1p26V_m40C", "sg13g2_inv_1", 250, 20.0, 0.0, 0.0),
            ("tt_1p20V_25C with --full-grid", "sg13g2_inv_1", 320, 31.0, 0.0, 0.0),
            ("tt_1p20V_25C with --full-grid", "sg13g2_buf_8", 180, 19.0, 0.0, 0.0)]

    lines = bench_report.fill_comparison(rows)

    # 400 runs against 500 saves 20 %; ff_1p26V_m40C has no full-grid run and no row
    assert lines[-1] == "| tt_1p20V_25C | 400 | 500 | +20.0 % | 40.0 | 50.0 |"
    assert not any(line.startswith("| ff_1p26V_m40C") for line in lines)
    assert bench_report.fill_comparison(rows[:3]) == []
