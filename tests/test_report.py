import json

import pandas as pd
import pytest

from kavth import report
from kavth.spice import pool


def job(worker, parses=0, analyses=10, parse=0.0, solve=1.0, cpu=1.2, startup=0.0):
    return {"parses": parses, "analyses": analyses, "parse_seconds": parse, "solve_seconds": solve,
            "cpu_seconds": cpu, "startup_cpu_seconds": startup, "worker": worker}


def test_totals_count_workers_once():
    found = pool.totals([job(11, parses=1, parse=4.0, cpu=5.2, startup=0.5), job(11), job(12, parses=1)])
    assert found["jobs"] == 3 and found["workers"] == 2 and found["parses"] == 2
    assert found["cpu_seconds"] == pytest.approx(7.6)
    assert found["solve_seconds"] == pytest.approx(3.0)


def write_cost(folder, stage, **figures):
    record = dict(pool.totals([job(1)]), wall_seconds=2.0, parent_cpu_seconds=0.1, cores=2)
    record.update(figures)
    (folder / f"{stage}.json").write_text(json.dumps(record))


def test_performance_ratio_by_hand(tmp_path):
    # 3 s of jobs, 0.5 s of start-up and 0.5 s in the parent over 2 s of solving is 2.00
    for stage in report.STAGES:
        write_cost(tmp_path, stage, cpu_seconds=3.0, startup_cpu_seconds=0.5, parent_cpu_seconds=0.5,
                   solve_seconds=2.0)
    out = tmp_path / "performance.md"
    report.performance([tmp_path], out=out)
    text = out.read_text()
    assert text.count("| 4.0 | 2 | 2.00 |") == len(report.STAGES)


def test_performance_without_a_stage_fails(tmp_path):
    write_cost(tmp_path, "sweep")
    with pytest.raises(FileNotFoundError, match="stage fit"):
        report.performance([tmp_path], out=str(tmp_path / "performance.md"))


def test_cell_cost_rows_by_hand(tmp_path):
    # 18 + 9 searches of 288 + 144 runs
    for scenario in ("tt", "tt_dvth_p30"):
        (tmp_path / "cost").mkdir(exist_ok=True)
        write_cost(tmp_path / "cost", f"characterise-{scenario}", cores=8)
        (tmp_path / "char" / scenario).mkdir(parents=True)
        record = {"cell": "sky130_fd_sc_hd__dfrtp_1",
                  "searches": [{"searches": 18, "trials": 288}, {"searches": 9, "trials": 144}],
                  "cost": dict(pool.totals([job(1, analyses=500)]), wall_seconds=12.5)}
        (tmp_path / "char" / scenario / "sky130_fd_sc_hd__dfrtp_1.json").write_text(json.dumps(record))
    rows = report.cell_cost_rows(tmp_path)
    assert [(row["scenario"], row["searches"], row["trials"], row["analyses"], row["cores"]) for row in rows] == [
        ("tt", 27, 432, 500, 8), ("tt_dvth_p30", 27, 432, 500, 8)]


def test_cell_cost_rows_without_a_scenario_fail(tmp_path):
    (tmp_path / "cost").mkdir()
    write_cost(tmp_path / "cost", "characterise-tt")
    with pytest.raises(FileNotFoundError, match="no characterisation of tt "):
        report.cell_cost_rows(tmp_path)


def test_performance_names_each_command_date_and_commit(tmp_path):
    for number, stage in enumerate(report.STAGES):
        write_cost(tmp_path, stage, command="kavth all", date=f"2026-12-23 07:{10 + number}")
    write_cost(tmp_path, "fit", command="kavth fit --full", date="2026-12-23 11:58", commit="0123abc")
    out = tmp_path / "performance.md"
    text = report.performance([tmp_path], out=out).read_text()
    assert "`kavth fit --full` on 2 cores, stage fit: records written on 2026-12-23 11:58, commit 0123abc." in text
    assert ("`kavth all` on 2 cores, stages sweep, shift, binning, characterise-tt, characterise-tt_dvth_p30, "
            "bridge, scenario-tt_vnb_m300, ring, chains: records written from 2026-12-23 07:10 to 2026-12-23 07:19, "
            "no commit in the records.") in text


def test_performance_records_without_command_or_date_say_so(tmp_path):
    for stage in report.STAGES:
        write_cost(tmp_path, stage)
    text = report.performance([tmp_path], out=tmp_path / "performance.md").read_text()
    assert "A command that its records do not name on 2 cores" in text
    assert "records with no date, no commit in the records." in text
    assert "kavth all" not in text


def test_cell_table_names_its_own_characterise_runs(tmp_path):
    for scenario, command in (("tt", "kavth characterise all"),
                              ("tt_dvth_p30", "kavth characterise all --scenario tt_dvth_p30")):
        (tmp_path / "cost").mkdir(exist_ok=True)
        write_cost(tmp_path / "cost", f"characterise-{scenario}", cores=8, command=command, date="2026-12-23 08:00")
        (tmp_path / "char" / scenario).mkdir(parents=True)
        record = {"cell": "sky130_fd_sc_hd__dfrtp_1", "searches": [{"searches": 1, "trials": 16}],
                  "cost": dict(pool.totals([job(1)]), wall_seconds=3.0)}
        (tmp_path / "char" / scenario / "sky130_fd_sc_hd__dfrtp_1.json").write_text(json.dumps(record))
    for stage in report.STAGES:
        write_cost(tmp_path, stage, command="kavth all", date="2026-12-23 07:10")
    text = report.performance([tmp_path], out=tmp_path / "performance.md", cell_runs=[tmp_path]).read_text()
    cells = text[text.index("## Cells on 8 cores"):]
    assert "`kavth characterise all` on 8 cores, scenario tt: records written on 2026-12-23 08:00" in cells
    assert "`kavth characterise all --scenario tt_dvth_p30` on 8 cores, scenario tt_dvth_p30" in cells
    assert "kavth all`" not in cells


def cells_alone(tmp_path, cells=("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dlxtp_1")):
    """Each cell characterised alone at each scenario, with its own stage record."""
    (tmp_path / "cost").mkdir(exist_ok=True)
    for number, cell in enumerate(cells):
        for scenario in ("tt", "tt_dvth_p30"):
            write_cost(tmp_path / "cost", f"characterise-{scenario}-{cell}", cores=7,
                       command=f"kavth characterise {cell} --scenario {scenario}", date=f"2026-12-24 1{number}:00",
                       commit="0123abc with uncommitted changes")
            (tmp_path / "char" / scenario).mkdir(parents=True, exist_ok=True)
            record = {"cell": cell, "searches": [{"searches": 2 + number, "trials": 30}],
                      "cost": dict(pool.totals([job(1)]), wall_seconds=3.0)}
            (tmp_path / "char" / scenario / f"{cell}.json").write_text(json.dumps(record))


def test_cells_run_alone_take_their_own_stage_records(tmp_path):
    cells_alone(tmp_path)
    rows = report.cell_cost_rows(tmp_path)
    assert [(row["cell"][17:], row["scenario"], row["date"], row["searches"]) for row in rows] == [
        ("dfrtp_1", "tt", "2026-12-24 10:00", 2), ("dlxtp_1", "tt", "2026-12-24 11:00", 3),
        ("dfrtp_1", "tt_dvth_p30", "2026-12-24 10:00", 2), ("dlxtp_1", "tt_dvth_p30", "2026-12-24 11:00", 3)]
    for stage in report.STAGES:
        write_cost(tmp_path, stage, command="kavth all", date="2026-12-23 07:10")
    text = report.performance([tmp_path], out=tmp_path / "performance.md", cell_runs=[tmp_path]).read_text()
    cells = text[text.index("## Cells on 7 cores"):]
    assert ("Each cell ran alone at each scenario, as `kavth characterise CELL --scenario SCENARIO` on 7 cores with "
            "every worker on that cell: records written from 2026-12-24 10:00 to 2026-12-24 11:00, commit 0123abc "
            "with uncommitted changes.") in cells


def test_a_cell_without_any_stage_record_fails(tmp_path):
    cells_alone(tmp_path)
    (tmp_path / "cost" / "characterise-tt_dvth_p30-sky130_fd_sc_hd__dlxtp_1.json").unlink()
    with pytest.raises(FileNotFoundError, match="no characterisation of tt_dvth_p30"):
        report.cell_cost_rows(tmp_path)


# the device of the four-definition table

WANTED = [("cc", 0.05), ("sqrt_sat", 1.8)]
POINTS = {"w": 1.0, "vbs": 0.0}


def threshold_rows(w_um, l_um, values, vbs=0.0):
    return [{"w_um": w_um, "l_um": l_um, "vbs": vbs, "definition": definition, "vds": vds, "vth": value}
            for (definition, vds), value in zip(WANTED, values) if value is not None]


@pytest.mark.parametrize("order", [1, -1])
def test_device_is_the_least_length_with_every_value_at_the_nearest_width(order):
    rows = (threshold_rows(0.9, 0.15, [0.40, None]) + threshold_rows(0.9, 0.18, [0.41, 0.42])
            + threshold_rows(1.3, 0.15, [0.50, 0.51]) + threshold_rows(0.9, 0.15, [0.30, 0.31], vbs=-0.4))
    frame = pd.DataFrame(rows[::order])
    assert report.device_with_every_value(frame, POINTS, WANTED) == (0.9, 0.18, [0.41, 0.42])


def test_device_falls_back_to_the_next_width_and_fails_when_none_holds_every_value():
    frame = pd.DataFrame(threshold_rows(0.9, 0.15, [0.40, None]) + threshold_rows(1.3, 0.15, [0.50, 0.51]))
    assert report.device_with_every_value(frame, POINTS, WANTED) == (1.3, 0.15, [0.50, 0.51])
    assert report.device_with_every_value(pd.DataFrame(threshold_rows(0.9, 0.15, [0.40, None])), POINTS, WANTED) is None
