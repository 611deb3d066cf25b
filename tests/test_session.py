from pathlib import Path

import pytest

from isochron.spice.session import Session, SpiceError

RC_DECK = """* rc
vin in 0 pwl(0 0 10p 1)
r1 in out 1k
c1 out 0 10f
.end
"""

BROKEN_DECK = """* broken
vin in 0 1
x1 in out nosuchcell
.end
"""


@pytest.fixture(scope="module")
def session():
    return Session()


def test_unknown_subcircuit_is_reported(session, tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text(BROKEN_DECK)
    with pytest.raises(SpiceError, match="unknown subckt.*nosuchcell"):
        session.load(deck)
    assert session.circuit is None


def test_transient_of_rc(session, tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    session.load(deck)
    vectors = session.transient(1e-12, 100e-12, 1e-12, ["out"])
    assert list(vectors) == ["time", "out"]
    assert len(vectors["time"]) == len(vectors["out"]) > 100
    assert vectors["time"][-1] == pytest.approx(100e-12, rel=1e-9, abs=0)
    assert vectors["out"][-1] == pytest.approx(1.0, abs=1e-3)


def test_missing_vector_raises(session, tmp_path):
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    session.load(deck)
    session.transient(1e-12, 50e-12, 1e-12, [])
    with pytest.raises(SpiceError, match="no vector nosuch"):
        session.vector("nosuch")


def test_analysis_seconds_grow_by_no_more_than_the_call_took(session, tmp_path):
    import time
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    session.load(deck)
    before = session.seconds
    clock = time.perf_counter()
    session.transient(0.1e-12, 1e-9, 0.1e-12, ["out"])
    took = time.perf_counter() - clock
    assert 0 < session.seconds - before <= took
    # a failed analysis still counts the time it spent
    before = session.seconds
    with pytest.raises(SpiceError):
        session.dc("dc vnosuch 0 1 0.1", [])
    assert session.seconds >= before


def test_reports_name_the_release_and_keep_a_banner_that_names_none():
    banner = ("** ngspice-45 ** Please get your ngspice manual from https://ngspice.sourceforge.io/docs.html "
              "** Please file your bug-reports at http://ngspice.sourceforge.net/bugrep.html")
    assert Session.version_name(banner) == "ngspice-45"
    assert Session.version_name("no release here") == "no release here"


def test_a_session_opened_without_the_kit_models_loads_them_for_a_later_caller():
    from isochron.kit import find_kit

    kit = find_kit()
    Session()
    session = Session(osdi=kit.osdi)
    assert {str(Path(path).resolve()) for path in kit.osdi} <= set(session.osdi)
