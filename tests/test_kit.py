import pytest

from isochron.kit import KitError, cell_area, cell_logic, find_kit, subckt_ports


@pytest.fixture(scope="module")
def kit():
    return find_kit()


def _linked_kit(kit, root, leave_out=None):
    for path in [kit.corner_lib, *kit.osdi, kit.netlist, kit.lef, kit.typ_liberty]:
        if path == leave_out:
            continue
        link = root / path.relative_to(kit.root)
        link.parent.mkdir(parents=True, exist_ok=True)
        link.symlink_to(path)
    return root


def test_kit_from_environment(kit, tmp_path, monkeypatch):
    monkeypatch.setenv("ISOCHRON_KIT", str(_linked_kit(kit, tmp_path)))
    assert find_kit().root == tmp_path


def test_missing_kit_file_is_named(kit, tmp_path):
    root = _linked_kit(kit, tmp_path, leave_out=kit.lef)
    with pytest.raises(KitError, match="sg13g2_stdcell.lef"):
        find_kit(root)


def test_wrong_kit_root_is_named(tmp_path, monkeypatch):
    monkeypatch.setenv("ISOCHRON_KIT", str(tmp_path / "nokit"))
    with pytest.raises(KitError, match="nokit.*cornerMOSlv.lib"):
        find_kit()


def test_cell_area_from_lef(kit):
    assert cell_area(kit, "sg13g2_inv_1") == pytest.approx(1.44 * 3.78)


def test_cell_logic_of_nand2b(kit):
    assert cell_logic(kit, "sg13g2_nand2b_1") == {
        "Y": {"direction": "output", "function": "!(!A_N*B)", "three_state": None},
        "A_N": {"direction": "input", "function": None, "three_state": None},
        "B": {"direction": "input", "function": None, "three_state": None},
    }


def test_cell_logic_three_state(kit):
    assert cell_logic(kit, "sg13g2_ebufn_2")["Z"]["three_state"] == "TE_B"


def test_subckt_ports_of_nand2b(kit):
    assert subckt_ports(kit, "sg13g2_nand2b_1") == ["Y", "A_N", "B", "VDD", "VSS"]


@pytest.mark.parametrize("read", [cell_area, cell_logic, subckt_ports])
def test_unknown_cell_is_named(kit, read):
    with pytest.raises(KitError, match="sg13g2_nosuchcell_1"):
        read(kit, "sg13g2_nosuchcell_1")
