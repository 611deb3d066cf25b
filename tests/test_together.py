import re

import pytest

from isochron.liberty.together import TogetherError, cell_pins, load_together, netlist

# One library against copies of itself, so only the cut in the copy can differ
TT = "lib/reference/tt_1p20V_25C.lib"
SS = TT


def _renamed(text):
    return text.replace("library (isochron_sg13g2_tt_1p20V_25C)", "library (isochron_copy)", 1)


def _cut(text, start):
    """The text without the group that opens at `start`, found by its braces."""
    depth, index = 0, text.index("{", start)
    while True:
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        index += 1
        if depth == 0:
            return text[:start] + text[index:]


def test_netlist_holds_every_cell_once():
    cells = cell_pins(TT)
    text = netlist(cells)
    assert sorted(re.findall(r"^\s+(sg13g2_\w+) u\d+ ", text, re.M)) == sorted(cells)


def test_the_same_library_twice_loads_without_a_warning(tmp_path):
    copy = tmp_path / "copy.lib"
    copy.write_text(_renamed(open(TT).read()))
    assert "isochron end" in load_together({"tt": TT, "ss": copy}, tmp_path / "run")


def test_library_without_a_timing_group_fails_with_warning_1111(tmp_path):
    text = open(SS).read()
    cell = text.index("cell (sg13g2_xnor2_1)")
    start = text.index("timing ()", cell)
    copy = tmp_path / "ss_lacking_group.lib"
    copy.write_text(_renamed(_cut(text, start)))
    with pytest.raises(TogetherError, match="Warning 1111"):
        load_together({"tt": TT, "ss": copy}, tmp_path / "run")


def test_library_without_a_cell_fails_with_error_1112(tmp_path):
    text = open(SS).read()
    copy = tmp_path / "ss_lacking_cell.lib"
    copy.write_text(_renamed(_cut(text, text.index("cell (sg13g2_a221oi_1)"))))
    with pytest.raises(TogetherError, match="1112"):
        load_together({"tt": TT, "ss": copy}, tmp_path / "run")


def test_missing_library_fails(tmp_path):
    with pytest.raises(TogetherError):
        load_together({"tt": TT, "ss": tmp_path / "missing.lib"}, tmp_path / "run")
