import pytest

from kavth.cell import kitindex

INV = "sky130_fd_sc_hd__inv_1"

# a made-up kit Liberty with one cell, under a made-up PDK_ROOT
LIBRARY = """library (made_up) {
    cell ("kavth_test_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                timing_type : "combinational";
                cell_rise ("made_up_2_3") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.01, 0.1");
                    values ("1, 2, 3", "4, 5, 6");
                }
                rise_transition ("made_up_2") {
                    index_1 ("0.01, 0.1");
                    values ("1, 2");
                }
            }
        }
    }
}
"""


def made_up_kit(tmp_path, monkeypatch, name, old="", new=""):
    """Points PDK_ROOT at a kit whose Liberty for corner `name` is LIBRARY with one change.

    Every test takes its own corner name, because the index reader keeps what it has read.
    """
    assert old in LIBRARY
    folder = tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    folder.mkdir(parents=True)
    (folder / f"sky130_fd_sc_hd__{name}.lib").write_text(LIBRARY.replace(old, new))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return name


def test_kit_inverter_index():
    slews, loads = kitindex.index(INV, "Y", "A", "combinational", "cell_rise")
    assert slews == pytest.approx([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
    assert loads == pytest.approx([0.0005, 0.00133517, 0.00356533, 0.00952062, 0.0254232, 0.0678883, 0.181284])


def test_made_up_index(tmp_path, monkeypatch):
    corner = made_up_kit(tmp_path, monkeypatch, "kavth_test_good")
    assert kitindex.index("kavth_test_inv", "Y", "A", "combinational", "cell_rise", corner) == (
        [0.01, 0.1], [0.001, 0.01, 0.1])
    assert kitindex.index("kavth_test_inv", "Y", "A", "combinational", "rise_transition", corner) == (
        [0.01, 0.1], None)


@pytest.mark.parametrize("cell, pin, related_pin, timing_type, table, message", [
    ("kavth_test_nand", "Y", "A", "combinational", "cell_rise", "no cell kavth_test_nand"),
    ("kavth_test_inv", "Q", "A", "combinational", "cell_rise", "no cell_rise for kavth_test_inv A->Q"),
    ("kavth_test_inv", "Y", "B", "combinational", "cell_rise", "no cell_rise for kavth_test_inv B->Y"),
    ("kavth_test_inv", "Y", "A", "rising_edge", "cell_rise", "no cell_rise for kavth_test_inv A->Y rising_edge"),
    ("kavth_test_inv", "Y", "A", "combinational", "cell_fall", "no cell_fall for kavth_test_inv A->Y"),
], ids=["cell", "pin", "related pin", "timing type", "table"])
def test_missing_table(tmp_path, monkeypatch, cell, pin, related_pin, timing_type, table, message):
    corner = made_up_kit(tmp_path, monkeypatch, f"kavth_test_missing_{pin}_{related_pin}_{timing_type}_{table}")
    with pytest.raises(KeyError, match=message):
        kitindex.index(cell, pin, related_pin, timing_type, table, corner)


def test_missing_liberty(tmp_path, monkeypatch):
    made_up_kit(tmp_path, monkeypatch, "kavth_test_present")
    with pytest.raises(FileNotFoundError, match="no Liberty for kavth_test_absent"):
        kitindex.index("kavth_test_inv", "Y", "A", "combinational", "cell_rise", "kavth_test_absent")


def test_unclosed_cell(tmp_path, monkeypatch):
    corner = made_up_kit(tmp_path, monkeypatch, "kavth_test_unclosed", "    }\n}\n", "")
    with pytest.raises(KeyError, match="not closed"):
        kitindex.index("kavth_test_inv", "Y", "A", "combinational", "cell_rise", corner)


GARBLED = {"word": '"0.01, abc"', "no comma": '"0.01 0.1"', "empty": '""', "nan": '"0.01, nan"',
           "falling": '"0.1, 0.01"'}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_index(tmp_path, monkeypatch, name):
    corner = made_up_kit(tmp_path, monkeypatch, f"kavth_test_garbled_{name.replace(' ', '_')}",
                         'index_1 ("0.01, 0.1");', f"index_1 ({GARBLED[name]});")
    with pytest.raises(ValueError):
        kitindex.index("kavth_test_inv", "Y", "A", "combinational", "cell_rise", corner)
