"""Error histograms (kavth.plots): counts against the numbers drawn, and inputs that must fail."""

import json
from pathlib import Path

import numpy as np
import pytest

from kavth import plots

COLUMNS = "flavour,device,l_um,w_um,vds,vbs,split,definition,vth,predicted,error_mV,scope"


def errors_csv(path, rows):
    lines = [COLUMNS] + [f"{model},1,0.15,1.0,0.05,0.0,{split},{definition},0.5,0.5,{error},E"
                         for model, split, definition, error in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fit_counts_against_the_numbers_drawn(tmp_path):
    # 0.5 mV bins from -10 mV; 11.0 mV lies past the 10 mV limit and gets a bin of its own, and the
    # selection and training points are not drawn
    gate = [-0.2, 0.1, 0.3, 0.4, 2.6, 11.0]
    rows = [("nfet_01v8", "gate", "cc", value) for value in gate]
    rows += [("nfet_01v8", "selection", "cc", 0.2), ("nfet_01v8", "train", "cc", 0.2),
             ("pfet_01v8", "gate", "gm_ext", -9.9)]
    _, drawn = plots.fit_figure(errors_csv(tmp_path / "errors.csv", rows), tmp_path / "fit.png")
    counts, edges = drawn[("nfet_01v8", "cc")]
    assert edges[0] == -10 and edges[-1] == 11.5 and len(counts) == 43
    by_hand = np.zeros(43)
    by_hand[19], by_hand[20], by_hand[25], by_hand[42] = 1, 3, 1, 1
    assert counts.tolist() == by_hand.tolist()
    counts, edges = drawn[("pfet_01v8", "gm_ext")]
    assert counts.sum() == 1 and counts[0] == 1
    assert ("nfet_01v8", "gm_ext") not in drawn and ("pfet_01v8", "cc") not in drawn


def test_bins_keep_every_value():
    edges = plots.bins([-12.3, 0.0, 10.0], 0.5, 10.0)
    assert edges[0] == -12.5 and edges[-1] == 10.5
    assert np.histogram([-12.3, 0.0, 10.0], edges)[0].sum() == 3
    with pytest.raises(plots.PlotError):
        plots.bins([1.0], 0.0, 10.0)


@pytest.mark.parametrize("values, found", [([-3.0, 2.0], -3.0), ([2.0, -3.0], -3.0), ([3.0, -2.0], 3.0),
                                           ([-2.0, 3.0], 3.0)])
def test_largest_error_in_both_orders(values, found):
    assert plots.largest(values) == found


def test_missing_or_garbled_fit_errors_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="no .*none.csv"):
        plots.fit_figure(tmp_path / "none.csv", tmp_path / "fit.png")
    garbled = errors_csv(tmp_path / "errors.csv", [("nfet_01v8", "gate", "cc", "0.1.2")])
    with pytest.raises(plots.PlotError, match="error_mV of row 2"):
        plots.fit_figure(garbled, tmp_path / "fit.png")
    unseen = errors_csv(tmp_path / "train.csv", [("nfet_01v8", "train", "cc", 0.1)])
    with pytest.raises(plots.PlotError, match="no gate point"):
        plots.fit_figure(unseen, tmp_path / "fit.png")
    (tmp_path / "columns.csv").write_text("flavour,definition\nnfet_01v8,cc\n")
    with pytest.raises(plots.PlotError, match="no column"):
        plots.fit_figure(tmp_path / "columns.csv", tmp_path / "fit.png")


def item(name, table, ngspice):
    return {"name": f"sky130_fd_sc_hd__inv_1/tt/{name}", "status": "pass", "text": "", "gate": True,
            "table_ps": table, "ngspice_ps": ngspice}


def signoff_report(path, items, name="kavth"):
    path.write_text(json.dumps({"version": "1.6c", "name": name, "verdict": "PASS",
                                "checks": {"arcs": {"items": items}}}))
    return path


def test_arc_errors_by_hand(tmp_path):
    # 101 ps against 95 to 100 ps is +1% of the slowest state; 49 against 50 is -2%
    items = [item("delay/A-Y/rise", 101.0, [95.0, 100.0]), item("slew/A-Y/fall", 49.0, [50.0, 50.0]),
             {"name": "sky130_fd_sc_hd__inv_1/tt/leakage/mean", "status": "pass", "text": ""}]
    found = plots.arc_errors(signoff_report(tmp_path / "report.json", items))
    assert found["delay"] == pytest.approx([1.0]) and found["slew"] == pytest.approx([-2.0])


@pytest.mark.parametrize("items, message", [
    ([item("delay/A-Y/rise", 101.0, [100.0])], "no slew item"),
    ([item("delay/A-Y/rise", None, [100.0]), item("slew/A-Y/fall", 49.0, [50.0])], "no numeric table_ps"),
    ([item("delay/A-Y/rise", 101.0, [0.0]), item("slew/A-Y/fall", 49.0, [50.0])], "ngspice"),
    ([item("delay/A-Y/rise", 101.0, ["fast"]), item("slew/A-Y/fall", 49.0, [50.0])], "no numeric"),
])
def test_garbled_signoff_items_fail(tmp_path, items, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.arc_errors(signoff_report(tmp_path / "report.json", items))


def test_missing_signoff_report_fails_naming_it(tmp_path):
    with pytest.raises(FileNotFoundError, match="kavth-shift/report.json"):
        plots.liberty_figure({"tt_dvth_p30": tmp_path / "kavth-shift" / "report.json"}, tmp_path / "liberty.png")
    (tmp_path / "report.json").write_text("{\"checks\": {}}")
    with pytest.raises(plots.PlotError, match="no arcs check"):
        plots.arc_errors(tmp_path / "report.json")


def test_liberty_counts_against_the_numbers_drawn(tmp_path):
    items = [item("delay/A-Y/rise", 101.0, [100.0]), item("delay/A-Y/fall", 97.0, [100.0]),
             item("slew/A-Y/fall", 100.0, [100.0])]
    _, drawn = plots.liberty_figure({"tt": signoff_report(tmp_path / "report.json", items)}, tmp_path / "l.png")
    counts, edges = drawn[("tt", "delay")]
    assert counts.sum() == 2
    assert counts[np.searchsorted(edges, 1.0, side="right") - 1] == 1
    assert counts[np.searchsorted(edges, -3.0, side="right") - 1] == 1


def gates_csv(path, values):
    lines = ["cell,arc,table,change_error_ps"] + [f"sky130_fd_sc_hd__inv_1,A->Y,{table},{value}"
                                                   for table, value in values]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_bridge_counts_and_garbled_rows(tmp_path):
    path = gates_csv(tmp_path / "gates.csv", [("cell_rise", 0.01), ("cell_fall", -0.3), ("rise_transition", 0.6)])
    _, drawn = plots.bridge_figure(path, tmp_path / "bridge.png")
    assert drawn["delay (gated)"][0].sum() == 2 and drawn["slew (not gated)"][0].sum() == 1
    assert drawn["slew (not gated)"][1][-1] > 0.6
    with pytest.raises(plots.PlotError, match="change_error_ps of row 3"):
        plots.bridge_figure(gates_csv(tmp_path / "bad.csv", [("cell_rise", 0.1), ("cell_fall", "inf")]),
                            tmp_path / "bridge.png")
    with pytest.raises(plots.PlotError, match="unknown tables"):
        plots.bridge_figure(gates_csv(tmp_path / "odd.csv", [("cell_rise", 0.1), ("setup", 0.1)]),
                            tmp_path / "bridge.png")
    with pytest.raises(plots.PlotError, match="no slew row"):
        plots.bridge_figure(gates_csv(tmp_path / "delay.csv", [("cell_rise", 0.1)]), tmp_path / "bridge.png")


def test_figure_names_its_generator(tmp_path):
    from PIL import Image

    path = gates_csv(tmp_path / "gates.csv", [("cell_rise", 0.01), ("fall_transition", 0.02)])
    out, _ = plots.bridge_figure(path, tmp_path / "bridge.png")
    assert Image.open(out).text["Software"] == plots.GENERATOR


@pytest.mark.parametrize("kind", sorted(plots.FIGURES))
def test_committed_figures_are_small_and_named(kind):
    from PIL import Image

    path = plots.PLOTS / plots.FIGURES[kind]
    assert path.stat().st_size < 60 * 1024
    assert Image.open(path).text["Software"] == plots.GENERATOR
    assert kind in json.loads((plots.PLOTS / "plots.json").read_text())["figures"]


def test_section_links_the_figure_from_the_report(tmp_path):
    record = {"figures": {"bridge": {"file": "bridge_errors.png", "points": {},
                                     "sources": [{"path": "build/bridge/gates.csv", "run": "a run"}]}}}
    (tmp_path / "plots").mkdir()
    (tmp_path / "plots" / "plots.json").write_text(json.dumps(record))
    lines = plots.section("bridge", tmp_path / "build" / "bridge.md", plots=tmp_path / "plots")
    assert "![bridge errors](../plots/bridge_errors.png)" in lines
    assert any("build/bridge/gates.csv (a run)" in line for line in lines)
    lines = plots.section("fit", tmp_path / "fit.md", plots=tmp_path / "plots")
    assert "records no fit figure, so none is linked" in lines[2]
