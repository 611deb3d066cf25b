"""The corner report's worst unseen point."""

import pytest

from isochron.corner_report import unseen_section


def check(table, ratio, left_out=False):
    return {"table": table, "class": "when, one sense", "state": "B", "ratio": ratio, "error_pct": 5 * ratio,
            "slew": 1e-10, "load": 1e-14, "table_value": 1e-10, "direct": 1e-10, "left_out": left_out}


def summary(cells):
    return {"cells": [{"name": name, "written": written, "checks": checks} for name, written, checks in cells]}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_unseen_point_is_the_greatest_ratio_of_the_written_tables_in_either_order(order):
    cells = [("sg13g2_inv_1", True, [check("sg13g2_inv_1/A->Y/cell_rise", 0.40)]),
             ("sg13g2_nand2b_1", True, [check("sg13g2_nand2b_1/B->Y/cell_fall", 0.70), check("sg13g2_nand2b_1/B->Y/rise_transition", 0.20)])][::order]
    text = "\n".join(unseen_section(summary(cells)))
    assert "The worst unseen point of the written library is sg13g2_nand2b_1/B->Y/cell_fall at +3.50 %, 0.70 of " \
           "the bound." in text


def test_worst_unseen_point_leaves_out_groups_and_cells_that_are_not_written():
    cells = [("sg13g2_inv_1", True, [check("sg13g2_inv_1/A->Y/cell_rise", 0.40), check("sg13g2_inv_1/A->Y/default", 1.50, left_out=True)]),
             ("sg13g2_xnor2_1", False, [check("sg13g2_xnor2_1/A->Y/cell_fall", 1.20)])]
    text = "\n".join(unseen_section(summary(cells)))
    assert "The worst unseen point of the written library is sg13g2_inv_1/A->Y/cell_rise at +2.00 %, 0.40 of " \
           "the bound." in text
