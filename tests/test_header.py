from pathlib import Path

import pytest

from isochron.kit import find_kit
from isochron.liberty.header import HeaderError, read_header

CASES = Path(__file__).parent / "cases"


def test_kit_typ_header():
    header = read_header(find_kit().typ_liberty)
    assert header.input_fraction("rise") == header.output_fraction("fall") == 0.5
    assert header.slew_fractions("rise") == header.slew_fractions("fall") == (0.2, 0.8)
    assert header.slew_derate_from_library == 1.0
    assert (header.time_unit, header.capacitive_load_unit, header.voltage_unit) == ("1ns", (1.0, "pf"), "1V")
    assert header.source == "sg13g2_stdcell_typ_1p20V_25C.lib"


def test_garbled_threshold_names_file_and_attribute():
    with pytest.raises(HeaderError, match=r"header_garbled.lib: attribute input_threshold_pct_rise is 50%"):
        read_header(CASES / "header_garbled.lib")


def test_other_slew_thresholds_are_refused():
    with pytest.raises(HeaderError, match=r"header_slew_10_90.lib: attribute slew_lower_threshold_pct_rise is 10"):
        read_header(CASES / "header_slew_10_90.lib")


def test_file_that_is_not_liberty():
    with pytest.raises(HeaderError, match="garbled.toml: not a Liberty file"):
        read_header(CASES / "garbled.toml")
