import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from kavth.ring import predict, stage
from kavth.ring.netlist import RINGS

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "ring_case.json"
FAULTS = Path(__file__).parent / "faults"


def case_gates(data):
    """{ring: {figure: passed}} of the change and inversion gates from the committed case."""
    found = {}
    for name, ring in RINGS.items():
        loop = stage.loop_of(ring)
        arcs = stage.case_arcs(data, loop)
        direct = {label: item["frequency_hz"] for label, item in data["direct"][name].items()}
        guess = {label: predict.frequency(loop, arcs, shifts) for label, shifts in (
            ("nominal", {}), ("shifted", predict.uniform(loop, stage.PLANTED_MV)),
            ("pair", {instance: tuple(shift) for instance, shift in data["pair_shifts"][name].items()}))}
        rows = [predict.frequency_row("f0", guess["nominal"], direct["nominal"], stage.FREQUENCY_SHARE),
                predict.frequency_row("f30", guess["shifted"], direct["shifted"], stage.FREQUENCY_SHARE),
                predict.change_row("change", stage.ratio(guess["shifted"], guess["nominal"]),
                                   stage.ratio(direct["shifted"], direct["nominal"]), stage.CHANGE_SHARE),
                predict.change_row("pair", stage.ratio(guess["pair"], guess["nominal"]),
                                   stage.ratio(direct["pair"], direct["nominal"]), stage.CHANGE_SHARE)]
        found[name] = {row["figure"]: row["passed"] for row in rows}
    return found


@pytest.fixture(scope="module")
def data():
    return json.loads(CASE.read_text())


def test_case_passes_every_gate(data):
    found = case_gates(data)
    assert all(all(rows.values()) for rows in found.values()), found


def test_case_recovers_the_planted_shift(data):
    for name, ring in RINGS.items():
        loop = stage.loop_of(ring)
        arcs = stage.case_arcs(data, loop)
        direct = data["direct"][name]
        recovered = predict.relative_inversion(loop, arcs, direct["shifted"]["frequency_hz"],
                                               direct["nominal"]["frequency_hz"], data["knots_mv"])
        assert abs(recovered - stage.PLANTED_MV) <= stage.RECOVERY_MV, (name, recovered)


def test_stage_walks_every_instance_once():
    for ring in RINGS.values():
        loop = stage.loop_of(ring)
        assert [instance for instance, *_ in loop][-2:] == ["xinv", "xstart"]
        assert len(loop) == ring.stages + 2


@pytest.mark.parametrize("patch", ["ring_ignores_shift", "ring_pmos_sign"])
def test_a_planted_prediction_bug_fails_the_change_gate(tmp_path, patch):
    copy = tmp_path / "tree"
    shutil.copytree(ROOT / "kavth", copy / "kavth", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{patch}.patch")], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    script = (f"import json, sys; sys.path.insert(0, {str(copy)!r}); sys.path.insert(1, {str(ROOT / 'tests')!r})\n"
              "import kavth; assert kavth.__file__.startswith(sys.path[0]), kavth.__file__\n"
              "from test_ring_stage import case_gates\n"
              f"print(json.dumps(case_gates(json.load(open({str(CASE)!r})))))\n")
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr[-2000:]
    found = json.loads(run.stdout.splitlines()[-1])
    assert not any(rows["change"] for rows in found.values()), found
    if patch == "ring_ignores_shift":
        # the frequencies alone stay inside 10%, which is why the change gate is needed
        assert all(rows["f30"] for rows in found.values()), found


def test_body_bias_share_against_a_hand_calculation(data):
    # latch ring, from the case's direct frequencies and reports/rings.md's predicted pair change:
    # body-biased change 152.3198 / 155.6726 - 1 = -2.154%, so -3.267% / -2.154% = 1.517 and
    # the direct Vth-only run's -3.229% / -2.154% = 1.499
    ring = RINGS["latch"]
    loop = stage.loop_of(ring)
    pair = {instance: tuple(shift) for instance, shift in data["pair_shifts"]["latch"].items()}
    found = stage.ring_figures(ring, stage.case_arcs(data, loop), data["direct"]["latch"], pair, data["knots_mv"])
    body = found["body"]
    assert body["direct_change"] == pytest.approx(-0.02154, abs=5e-5)
    assert body["share_predicted"] == pytest.approx(1.517, abs=0.005)
    assert body["share_direct"] == pytest.approx(1.499, abs=0.005)


def test_rings_without_the_body_study_report_it_as_not_run(data):
    ring = RINGS["clock_gate"]
    loop = stage.loop_of(ring)
    pair = {instance: tuple(shift) for instance, shift in data["pair_shifts"]["clock_gate"].items()}
    direct = {label: item for label, item in data["direct"]["clock_gate"].items() if label != "body"}
    found = stage.ring_figures(ring, stage.case_arcs(data, loop), direct, pair, data["knots_mv"])
    assert found["body"] is None
    assert all(row["passed"] for row in found["gates"])
