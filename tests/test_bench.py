"""The bench's transient command and its time-step hook, without ngspice."""

import math
from pathlib import Path

import pytest

from kavth.cell import bench as bench_module
from kavth.cell import characterise
from kavth.cell.bench import Bench, Edge

INVERTER = "sky130_fd_sc_hd__inv_1"
SOURCE = Path(__file__).parent / "fixtures" / "extracted" / f"{INVERTER}.spice"
NS = 1e-9


def made_up_bench(tmp_path, **step):
    setup = characterise.setup_for(INVERTER, "tt", SOURCE, tmp_path / "cache")
    return Bench(None, None, INVERTER, setup["info"], setup["corner"], "tt", SOURCE, setup["thresholds"],
                 root=str(tmp_path), **step)


def commands_of(bench, stop):
    """Every command and the analysis one made-up run sends, caught before ngspice."""
    caught = {}

    def run(analysis, measure, *args):
        caught["analysis"] = analysis
        return None

    bench.circuit.run = run
    bench.run({"A": 0}, [Edge("A", 1 * NS, 1, 0.05 * NS), Edge("A", 4 * NS, 0, 0.2 * NS)], {"Y": 2e-15}, stop)
    return bench.circuit.commands, caught["analysis"]


def test_default_step_is_the_characterisations_own(tmp_path):
    commands, analysis = commands_of(made_up_bench(tmp_path), 7.3e-9)
    # the command the characterisation has always sent: stop / 2000, and ten times that at most
    assert analysis == "tran 3.65e-12 7.3e-09 0 3.65e-11"
    assert commands == [
        "option reltol=1e-3", "option abstol=1e-12", "option chgtol=1e-16", "option trtol=0.15",
        "option gmin=1e-12",
        "alter @vpin_a[pwl] = [ 0 0 9.58333e-10 0 1.04167e-09 1.8 3.83333e-09 1.8 4.16667e-09 0 1.56e-08 0 ]",
        "alter cload_y = 2e-15",
    ]
    assert commands_of(made_up_bench(tmp_path, max_step_share=1 / 200), 7.3e-9)[1] == analysis


@pytest.mark.parametrize("stop", [1.7e-9, 2.3e-8, 4.1e-7, 2.00001e-4])
def test_default_step_matches_the_old_arithmetic(tmp_path, stop):
    step = stop / 2000
    expected = f"tran {step:.4g} {stop:.12g} 0 {step * 10:.4g}"
    assert commands_of(made_up_bench(tmp_path), stop)[1] == expected


def test_a_tenth_of_the_step(tmp_path):
    assert commands_of(made_up_bench(tmp_path, max_step_share=1 / 2000), 7.3e-9)[1] == \
        "tran 3.65e-13 7.3e-09 0 3.65e-12"


def test_deck_does_not_depend_on_the_step(tmp_path):
    assert made_up_bench(tmp_path).deck == made_up_bench(tmp_path, max_step_share=1 / 2000).deck


@pytest.mark.parametrize("share", [0, -1 / 200, 1.5, math.nan, math.inf, None, "1/200", True])
def test_garbled_step_share_fails(tmp_path, share):
    with pytest.raises(ValueError, match="largest time step must be a share of the run"):
        made_up_bench(tmp_path, max_step_share=share)


def test_default_share():
    assert bench_module.MAX_STEP_SHARE == 1 / 200
