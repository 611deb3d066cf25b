import json

from isochron.arcs.tables import Grid, geometric
from isochron.characterise import characterise, every_corner
from isochron.reports import left_out_keys

NARROW = Grid(tuple(geometric(18.6e-12, 164.46e-12, 6)), tuple(geometric(1e-15, 12.617e-15, 6)))


def test_rows_name_groups_and_cells(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("isochron:arc:sg13g2_xnor2_1/ss_1p08V_150C/A->Y/default  unmet there: +5.3 % at 2.1 ns\n"
                       "sg13g2:liberty:sg13g2_mux4_1/*/present  unmet at ff_1p26V_m40C: a table missed\n")
    groups, cells = every_corner(pending)
    assert groups == {("sg13g2_xnor2_1", "A", "Y", "default"): "isochron:arc:sg13g2_xnor2_1/ss_1p08V_150C/A->Y/default"}
    assert cells == {"sg13g2_mux4_1": "sg13g2:liberty:sg13g2_mux4_1/*/present"}


def test_a_group_left_out_at_one_corner_is_left_out_at_another(tmp_path):
    pending = tmp_path / "pending"
    row = "isochron:arc:sg13g2_xnor2_1/ss_1p08V_150C/A->Y/default"
    pending.write_text(f"{row}  unmet there: +5.3 % at 2.1 ns, load 10 fF\n"
                       "sg13g2:liberty:sg13g2_inv_1/*/present  unmet at ss_1p08V_150C: a table missed\n")
    summary = characterise("tt_1p20V_25C", ["sg13g2_inv_1", "sg13g2_xnor2_1"], tmp_path / "x.lib", 4,
                           build=str(tmp_path / "build"), grid=NARROW, report=tmp_path / "x.json", pending=pending)
    assert [cell["name"] for cell in summary["cells"]] == ["sg13g2_xnor2_1"]
    assert summary["left_out_everywhere"] == {"sg13g2_inv_1": "sg13g2:liberty:sg13g2_inv_1/*/present"}
    defaults = [group for group in summary["cells"][0]["groups"] if group["kind"] == "default"]
    assert {(group["pin"], group["written"]) for group in defaults} == {("A", False), ("B", True)}
    text = (tmp_path / "x.lib").read_text()
    assert "cell (sg13g2_inv_1)" not in text
    keys, _ = left_out_keys(tmp_path / "x.json")
    assert keys == {row}
    assert json.loads((tmp_path / "x.json").read_text())["cells"][0]["written"]
