import itertools

import pytest

from isochron.arcs.logic import Function, FunctionError, SideArc, pin_sense, sensitised_arcs


def _truth(function, pins):
    return [function(dict(zip(pins, levels))) for levels in itertools.product((0, 1), repeat=len(pins))]


def test_parse_nand2b():
    function = Function.parse("!(!A_N*B)")
    assert function.tree == ("not", ("and", ("not", ("pin", "A_N")), ("pin", "B")))
    assert function.pins == {"A_N", "B"}


def test_juxtaposition_is_and():
    assert Function.parse("(A B)").tree == ("and", ("pin", "A"), ("pin", "B"))


def test_trailing_quote_is_not():
    function = Function.parse("A'")
    assert function.tree == ("not", ("pin", "A"))
    assert _truth(function, ["A"]) == [1, 0]


def test_parse_xnor():
    function = Function.parse("!(A^B)")
    assert function.tree == ("not", ("xor", ("pin", "A"), ("pin", "B")))
    assert _truth(function, ["A", "B"]) == [1, 0, 0, 1]


def test_and_binds_tighter_than_or():
    function = Function.parse("(!A1 & !A2) | !B1")
    assert function.tree == ("or", ("and", ("not", ("pin", "A1")), ("not", ("pin", "A2"))), ("not", ("pin", "B1")))
    assert _truth(function, ["A1", "A2", "B1"]) == [1, 1, 1, 0, 1, 0, 1, 0]


def test_constants():
    assert Function.parse("0")({}) == 0
    assert Function.parse("1")({}) == 1
    assert Function.parse("1").pins == set()
    assert _truth(Function.parse("A*1"), ["A"]) == [0, 1]
    assert _truth(Function.parse("A+1"), ["A"]) == [1, 1]


@pytest.mark.parametrize("text", ["A +", "(A", "A $ B"])
def test_garbled_function_is_refused(text):
    with pytest.raises(FunctionError, match="function"):
        Function.parse(text)


def test_missing_level_is_named():
    with pytest.raises(FunctionError, match="no level for B"):
        Function.parse("A*B")({"A": 1})


def test_nand2b_arcs():
    arcs = sensitised_arcs(["A_N", "B"], "Y", Function.parse("!(!A_N*B)"))
    assert arcs == [SideArc("A_N", "Y", (("B", 1),), "positive_unate"),
                    SideArc("B", "Y", (("A_N", 0),), "negative_unate")]


def test_xnor_arcs_have_both_senses_per_pin():
    arcs = sensitised_arcs(["A", "B"], "Y", Function.parse("!(A^B)"))
    assert arcs == [SideArc("A", "Y", (("B", 0),), "negative_unate"),
                    SideArc("A", "Y", (("B", 1),), "positive_unate"),
                    SideArc("B", "Y", (("A", 0),), "negative_unate"),
                    SideArc("B", "Y", (("A", 1),), "positive_unate")]


def test_pin_sense():
    xnor = sensitised_arcs(["A", "B"], "Y", Function.parse("!(A^B)"))
    nand2b = sensitised_arcs(["A_N", "B"], "Y", Function.parse("!(!A_N*B)"))
    assert pin_sense([arc for arc in xnor if arc.pin == "A"]) == "non_unate"
    assert pin_sense([arc for arc in nand2b if arc.pin == "A_N"]) == "positive_unate"
    assert pin_sense([arc for arc in nand2b if arc.pin == "B"]) == "negative_unate"


def test_when_text():
    assert SideArc("B", "Y", (("A_N", 0), ("C", 1)), "negative_unate").when == "!A_N&C"
    assert SideArc("A", "Y", (), "negative_unate").when == ""


def test_output_edge():
    positive = SideArc("A_N", "Y", (("B", 1),), "positive_unate")
    negative = SideArc("B", "Y", (("A_N", 0),), "negative_unate")
    assert [positive.output_edge(edge) for edge in ("rise", "fall")] == ["rise", "fall"]
    assert [negative.output_edge(edge) for edge in ("rise", "fall")] == ["fall", "rise"]
