import math

import pytest

from isochron.spice.cache import Cache, run_key

COMMANDS = ["alter @va[pwl] = [ 0 0 1e-9 1.2 ]", "window 2e-9"]
VERSION = "ngspice-45"


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "models").mkdir()
    (tmp_path / "models" / "corners.lib").write_text('.lib mos_tt\n.include "devices.inc"\n.endl mos_tt\n')
    (tmp_path / "models" / "devices.inc").write_text(".param width=1u\n")
    (tmp_path / "module.osdi").write_bytes(b"\x7fELF first")
    text = '* bench\n.lib "models/corners.lib" mos_tt\nr1 a 0 1k\n.end\n'
    return tmp_path, text


def _key(deck, measurement="measure 1"):
    folder, text = deck
    return run_key(text, folder, COMMANDS, VERSION, [folder / "module.osdi"], measurement)


def test_key_is_stable_when_nothing_changed(deck):
    assert _key(deck) == _key(deck)


def test_key_follows_a_nested_model_file(deck):
    before = _key(deck)
    (deck[0] / "models" / "devices.inc").write_text(".param width=2u\n")
    assert _key(deck) != before


def test_key_follows_the_measurement_digest(deck):
    assert _key(deck, "measure 2") != _key(deck, "measure 1")


def test_key_follows_an_osdi_file(deck):
    before = _key(deck)
    (deck[0] / "module.osdi").write_bytes(b"\x7fELF second")
    assert _key(deck) != before


@pytest.fixture
def cache(tmp_path):
    cache = Cache(tmp_path / "cache" / "runs.sqlite")
    yield cache
    cache.close()


def test_put_refuses_nan_and_stores_nothing(cache):
    with pytest.raises(ValueError):
        cache.put("key", {"delay": math.nan, "slew": 1e-11})
    assert cache.db.execute("select count(*) from result").fetchone()[0] == 0


def test_round_trip(cache):
    value = {"delay": 2.5e-11, "slew": 1.25e-11, "charge": -3e-15}
    cache.put("key", value)
    assert cache.get("key") == value


def test_hit_and_miss_are_counted(cache):
    assert cache.get("key") is None
    cache.put("key", {"delay": 1e-11})
    assert cache.get("key") == {"delay": 1e-11}
    assert (cache.hits, cache.misses) == (1, 1)
