from pathlib import Path

import pytest

from kavth.cell.lef import cell_area
from kavth.spice import kit

CASES = Path(__file__).parent / "cases"


def test_inv_1_area():
    assert cell_area(kit.lef(), "sky130_fd_sc_hd__inv_1") == pytest.approx(1.38 * 2.72, abs=1e-12)
    assert cell_area(kit.lef(), "sky130_fd_sc_hd__inv_1") == pytest.approx(3.7536, abs=1e-9)


def test_missing_size():
    with pytest.raises(ValueError, match="kavth_test_nosize.*no SIZE"):
        cell_area(CASES / "made_up.lef", "kavth_test_nosize")


def test_garbled_size():
    with pytest.raises(ValueError, match="kavth_test_garbled.*garbled"):
        cell_area(CASES / "made_up.lef", "kavth_test_garbled")


def test_missing_cell():
    with pytest.raises(ValueError, match="sky130_fd_sc_hd__no_such_cell"):
        cell_area(kit.lef(), "sky130_fd_sc_hd__no_such_cell")
