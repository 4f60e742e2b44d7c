import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kavth import cli, files, plan
from kavth.cell import lef
from kavth.device import sweep, sweep_plan
from kavth.spice import kit, pool

EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
INVERTER = "sky130_fd_sc_hd__inv_1"


def kavth(arguments, cwd, environment=None, prefix=()):
    """The kavth command in a fresh process; returns (exit code, stderr lines)."""
    environment = dict(os.environ, KAVTH_CORES="1") if environment is None else environment
    done = subprocess.run([*prefix, sys.executable, "-m", "kavth", *arguments], cwd=cwd, env=environment,
                          capture_output=True, text=True, timeout=600)
    return done.returncode, done.stderr.splitlines()


# cell names

@pytest.mark.parametrize("name, says", [
    ("sky130_fd_sc_hd__inv1", "no cell sky130_fd_sc_hd__inv1 in the kit's cell index .*nearest: "
                              "sky130_fd_sc_hd__inv_1 \\(characterised\\)"),
    ("sky130_fd_sc_hd__inv_3", "no cell sky130_fd_sc_hd__inv_3 in the kit's cell index .*nearest: "
                               "sky130_fd_sc_hd__inv_1 \\(characterised\\), sky130_fd_sc_hd__inv_2"),
    ("inv_1", "no cell inv_1 .*nearest: sky130_fd_sc_hd__inv_1 \\(characterised\\)"),
    ("nokit_cell_xyz", "no cell nokit_cell_xyz .*no kit cell has a similar name"),
    ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_2 is a kit cell that kavth does not characterise; "
                               "kavth/plans/cells.toml holds sky130_fd_sc_hd__inv_1"),
    ("", "an empty cell name \\(''\\)"),
    (" ", "an empty cell name \\(' '\\)"),
], ids=["misspelt", "no such size", "no prefix", "unknown", "not characterised", "empty", "blank"])
def test_unknown_cell_is_named(name, says):
    with pytest.raises(cli.StageError, match=says):
        cli.cell_names([INVERTER, name])


def test_every_planned_cell_is_taken():
    assert cli.cell_names(list(cli.ALL_CELLS)) == cli.ALL_CELLS
    assert cli.cell_names(["all"]) == cli.ALL_CELLS


@pytest.mark.parametrize("stage", ["characterise", "liberty", "netlists", "bridge", "all"])
def test_unknown_cell_stops_before_any_stage(stage, monkeypatch, capsys):
    def ran(*_, **__):
        raise AssertionError("a stage ran")

    for name in ("run_sweep", "run_extract", "run_fit", "run_shift", "run_binning", "write_netlists",
                 "characterise_with_cost", "write_liberty", "run_bridge", "run_scenario", "check_folders"):
        monkeypatch.setattr(cli, name, ran)
    assert cli.main([stage, "sky130_fd_sc_hd__inv1"]) == 1
    error = capsys.readouterr().err.splitlines()
    assert len(error) == 1 and "sky130_fd_sc_hd__inv1" in error[0] and "sky130_fd_sc_hd__inv_1" in error[0]


def test_kit_cell_index():
    names = lef.macro_names(kit.lef())
    assert {INVERTER, "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dlclkp_2"} <= set(names)
    assert len(names) == len(set(names))


def test_cell_index_without_cells_fails(tmp_path):
    path = tmp_path / "empty.lef"
    path.write_text("VERSION 5.7 ;\nEND LIBRARY\n")
    with pytest.raises(ValueError, match="no MACRO"):
        lef.macro_names(path)
    path.write_text("MACRO\nEND LIBRARY\n")
    with pytest.raises(ValueError, match="MACRO line"):
        lef.macro_names(path)


# KAVTH_CORES

@pytest.mark.parametrize("value, count", [("1", 1), ("3", 3), (" 2 ", 2)])
def test_worker_count_taken(value, count, monkeypatch):
    monkeypatch.setenv("KAVTH_CORES", value)
    assert pool.cores() == count


def test_worker_count_unset_is_the_cores_we_may_use(monkeypatch):
    monkeypatch.delenv("KAVTH_CORES", raising=False)
    assert pool.cores() == len(os.sched_getaffinity(0))


@pytest.mark.parametrize("value", ["0", "-1", "abc", "1.5", "2x", "+"])
def test_worker_count_refused(value, monkeypatch, capsys):
    monkeypatch.setenv("KAVTH_CORES", value)
    with pytest.raises(pool.CoresError, match=re.escape(f"not {value!r}")):
        pool.cores()
    assert cli.main(["pending"]) == 1
    error = capsys.readouterr().err.splitlines()
    assert error == [f"kavth pending: KAVTH_CORES must be a whole number of workers, 1 or more, not {value!r}"]


# vgs_step and vgs_stop of the sweep plan

@pytest.mark.parametrize("old, new, passes", [
    ("vgs_step = 0.001", "vgs_step = 1.8", True),
    ("vgs_step = 0.001", "vgs_step = 1.8000001", False),
    ("vgs_step = 0.001", "vgs_step = 0.0", False),
    ("vgs_step = 0.001", "vgs_step = -0.001", False),
    ("vgs_step = 0.001", "vgs_step = nan", False),
    ("vgs_step = 0.001", "vgs_step = inf", False),
    ("vgs_stop = 1.8", "vgs_stop = 0", False),
], ids=["one step", "past the sweep", "zero", "negative", "nan", "inf", "no sweep"])
def test_gate_step_against_the_sweep(tmp_path, old, new, passes):
    text = sweep_plan.PLAN.read_text()
    assert old in text
    path = tmp_path / "sky130.toml"
    path.write_text(text.replace(old, new, 1))
    if passes:
        assert sweep.load_plan(path)["sweep"]["vgs_step"] == 1.8
    else:
        key = new.split()[0]
        with pytest.raises(plan.PlanError, match=rf"{path}: \[sweep\] {key} must be"):
            sweep.load_plan(path)


# the kit and build/

def test_unset_kit_root_is_one_line(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    for stage in (["shift"], ["plan", "--out", str(tmp_path / "plan.toml")], ["characterise", "nokit_cell"]):
        code, error = kavth(stage, tmp_path, environment)
        assert (code, error) == (1, [f"kavth {stage[0]}: PDK_ROOT is not set"])


def test_folder_that_cannot_be_made_is_named(tmp_path):
    # a regular file in the way stops root as well
    (tmp_path / "build").write_text("not a folder\n")
    with pytest.raises(files.FolderError, match="folder .*build/cache cannot be made in .*build "):
        files.writable(tmp_path / "build" / "cache")
    assert files.writable(tmp_path / "other" / "cache").is_dir()


def read_only_build(folder):
    """A command prefix that runs kavth with folder/build read-only. Root ignores mode bits, so for
    root the folder is bind-mounted read-only in a mount namespace of its own."""
    if os.geteuid() != 0:
        (folder / "build").chmod(0o555)
        return ()
    script = 'mount --bind build build && mount -o remount,bind,ro build && exec "$@"'
    return (shutil.which("unshare") or "unshare", "-m", "sh", "-c", script, "sh")


@pytest.mark.parametrize("arguments, folder", [
    (["shift"], "build/extract"),
    (["characterise", INVERTER], "build/char/tt"),
    (["all"], "build/sweep"),
])
def test_read_only_build_is_named(tmp_path, arguments, folder):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(EXTRACTED / f"{INVERTER}.spice", tmp_path / "build" / "extracted")
    try:
        code, error = kavth(arguments, tmp_path, prefix=read_only_build(tmp_path))
    finally:
        (tmp_path / "build").chmod(0o755)
    assert code == 1
    assert len(error) == 1, error
    assert error[0].startswith(f"kavth {arguments[0]}: folder {folder} cannot be made in build (")
    assert "Read-only file system" in error[0] or "Permission denied" in error[0]


@pytest.mark.parametrize("argv", [["netlists"], ["netlists", "--scenario", "tt_dvth_p30"], ["characterise"],
                                  ["scenario"], ["ring"], ["chains"], ["chains", "--samples", "sta/sdf"],
                                  ["mapping"]])
def test_every_stage_names_its_folders(argv):
    parser_args = cli.make_parser().parse_args(argv)
    folders = cli.stage_folders(parser_args)
    assert folders and all(isinstance(folder, Path) for folder in folders)
