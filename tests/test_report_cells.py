"""The worst arc per cell read from signoff's arcs items (kavth.report.worst_arcs)."""

import json

import pytest

from kavth import report

CELL = "sky130_fd_sc_hd__dfrtp_1"


def item(name, table, low, high=None):
    spread = f"{low} to {high}" if high is not None else f"{low}"
    return {"name": f"{CELL}/tt/{name}", "status": "pass",
            "text": f"the table gives {table} ps at slew 10 ps (a straight ramp), load 3.5 fF; ngspice {spread} ps"}


def write(tmp_path, items):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}}))
    return path


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_unequal_errors_in_both_orders(tmp_path, order):
    items = [item("delay/CLK-Q/rise", 110, 100), item("slew/CLK-Q/fall/between", 95, 100)][::order]
    share, name, _ = report.worst_arcs(write(tmp_path, items))[CELL]
    assert name == f"{CELL}/tt/delay/CLK-Q/rise"
    assert share == pytest.approx(0.10)


def test_range_is_held_to_the_slowest_state(tmp_path):
    # 288.4 against 283.9 to 288.4 is no error; 283.9 against the same range is 1.56%
    found = report.worst_arcs(write(tmp_path, [item("delay/RESET_B-Q/fall", 288.4, 283.9, 288.4)]))
    assert found[CELL][0] == 0
    found = report.worst_arcs(write(tmp_path, [item("delay/RESET_B-Q/fall", 283.9, 283.9, 288.4)]))
    assert found[CELL][0] == pytest.approx(4.5 / 288.4)


def test_other_items_are_left_alone(tmp_path):
    leak = {"name": f"{CELL}/tt/leakage/mean", "status": "pass", "text": "the cell's figure is 9 pW"}
    found = report.worst_arcs(write(tmp_path, [leak, item("delay/CLK-Q/rise", 101, 100)]))
    assert found[CELL][0] == pytest.approx(0.01)


@pytest.mark.parametrize("text", ["the table gives 110 ns at slew 10 ps; ngspice 100 ns",
                                  "the table gives ps at slew 10 ps; ngspice 100 ps", ""])
def test_garbled_item_fails(tmp_path, text):
    garbled = {"name": f"{CELL}/tt/delay/CLK-Q/rise", "status": "pass", "text": text}
    with pytest.raises(ValueError, match="unparsed"):
        report.worst_arcs(write(tmp_path, [garbled]))


def test_missing_report_or_check_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        report.worst_arcs(tmp_path / "none.json")
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"liberty": {"items": []}}}))
    with pytest.raises(KeyError, match="no arcs check"):
        report.worst_arcs(path)
    with pytest.raises(KeyError, match="no delay or slew"):
        report.worst_arcs(write(tmp_path, [{"name": f"{CELL}/tt/leakage/mean", "text": "x"}]))
