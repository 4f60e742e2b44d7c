import pytest

from kavth.cell.measure import crossings
from kavth.spice import kit, pool
from kavth.spice.cache import Cache
from kavth.spice.circuit import Circuit
from kavth.spice.session import NgspiceError


def inverter_deck(nfet_size="w=0.65 l=0.15"):
    return [
        "* kavth test inverter",
        f".lib {kit.model_library()} tt",
        ".temp 25",
        "vvdd vdd 0 1.8",
        "vin a 0 pulse(0 1.8 100p 50p 50p 1n 2n)",
        f"xn y a 0 0 sky130_fd_pr__nfet_01v8 {nfet_size}",
        "xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "cload y 0 2f",
    ]


RC_DECK = ["* kavth test rc", "vin a 0 pulse(0 1.8 100p 50p 50p 1n 2n)", "r1 a y 1k", "c1 y 0 100f"]

MISSING_MODEL_DECK = ["* kavth test missing model", "vg g 0 1.8", "vd d 0 1.8",
                      "m1 d g 0 0 nokit_nfet w=1 l=1"]


# measurements and jobs (module level, so spawned workers can import them)

def fall_delay(session):
    time = session.vector("time")
    start = crossings(time, session.vector("a"), 0.9, "rise")[0]
    return float(crossings(time, session.vector("y"), 0.9, "fall")[0] - start)


def final_output(session):
    return float(session.vector("y")[-1])


def meas_five(session):
    session.command("meas tran t_five when v(y)=5")
    return final_output(session)


def run_once(session, deck, cache_folder, analysis, measurement):
    circuit = Circuit(session, deck, "failing", Cache(cache_folder))
    return circuit.run(analysis, measurement)


def three_loads(session, cache_folder):
    circuit = Circuit(session, inverter_deck(), "inverter", Cache(cache_folder))
    delays = []
    for load in ("2f", "6f", "18f"):
        circuit.alter(f"alter cload = {load}")
        delays.append(circuit.run("tran 1p 1.5n", fall_delay))
    return delays, session.parses


def load_only(session, deck):
    session.load(deck, "garbled")
    return session.parses


# failed runs

FAILURES = {
    "missing model": (MISSING_MODEL_DECK, "op", final_output,
                      ["could not find a valid modelname", "nokit_nfet"]),
    "no model bin": (inverter_deck("w=0.65 l=0.05"), "op", final_output,
                     ["could not find a valid modelname", "sky130_fd_pr__nfet_01v8"]),
    "failed meas": (RC_DECK, "tran 1p 2n", meas_five,
                    ["meas tran t_five when v(y)=5 failed"]),
}


@pytest.mark.parametrize("case", FAILURES)
def test_failed_run_raises_and_caches_nothing(case, tmp_path):
    deck, analysis, measurement, words = FAILURES[case]
    folder = tmp_path / "cache"
    with pytest.raises(NgspiceError) as error:
        pool.run_jobs([(run_once, (deck, str(folder), analysis, measurement))], run_root=tmp_path / "run")
    for word in words:
        assert word in str(error.value)
    assert [path for path in folder.rglob("*") if path.is_file()] == []


@pytest.mark.parametrize("deck, words", [
    (["* kavth test unknown subckt", "v1 a 0 1", "x1 a b nokit_cell", "r1 a 0 1k"], "unknown subckt"),
    (["* kavth test open subckt", ".subckt nokit_cell a b", "r1 a b 1k", "v1 a 0 1", "r2 a 0 1k"],
     "Mismatch of .subckt"),
], ids=["unknown subckt", "unbalanced subckt"])
def test_garbled_deck(deck, words, tmp_path):
    with pytest.raises(NgspiceError, match=words):
        pool.run_jobs([(load_only, (deck,))], run_root=tmp_path / "run")


# library parses

def test_one_parse_per_job_and_none_when_cached(tmp_path):
    folder = str(tmp_path / "cache")
    [((delays, parses), stats)] = pool.run_jobs([(three_loads, (folder,))], run_root=tmp_path / "run")
    assert parses == stats["parses"] == 1
    assert delays[0] < delays[1] < delays[2]

    [((again, parses), stats)] = pool.run_jobs([(three_loads, (folder,))], run_root=tmp_path / "run")
    assert parses == stats["parses"] == 0
    assert again == delays


def test_reset_is_refused():
    circuit = Circuit(None, RC_DECK, "rc", None)
    for command in ("reset", " RESET "):
        with pytest.raises(ValueError, match="reset"):
            circuit.alter(command)
    assert circuit.commands == []


def test_loaded_circuit_serves_the_next_job(tmp_path):
    # one long-lived worker, and a second cache, so the second job must simulate on the circuit
    # that the first one loaded
    first = str(tmp_path / "cache_first")
    second = str(tmp_path / "cache_second")
    with pool.Workers(tmp_path / "run", workers=1) as workers:
        [((delays, _), stats)] = workers.run([(three_loads, (first,))])
        [((again, _), again_stats)] = workers.run([(three_loads, (second,))])
    assert stats["worker"] == again_stats["worker"]
    assert (stats["parses"], again_stats["parses"]) == (1, 0)
    assert (stats["analyses"], again_stats["analyses"]) == (3, 3)
    assert again == delays


def test_separate_jobs_get_fresh_workers(tmp_path):
    found = pool.run_jobs([(three_loads, (str(tmp_path / "cache_first"),)),
                           (three_loads, (str(tmp_path / "cache_second"),))], run_root=tmp_path / "run", workers=1)
    assert found[0][1]["worker"] != found[1][1]["worker"]
    assert [stats["parses"] for _, stats in found] == [1, 1]


def test_state_is_the_last_command_per_target():
    walked = Circuit(None, RC_DECK, "rc", None)
    for command in ("alter c1 = 200f", "option reltol=1e-4 gmin=1e-15", "alter c1 = 300f", "option reltol=1e-3"):
        walked.alter(command)
    direct = Circuit(None, RC_DECK, "rc", None)
    for command in ("option gmin=1e-15", "option reltol=1e-3", "alter c1 = 300f"):
        direct.alter(command)
    assert walked.effective_state() == direct.effective_state()
    assert sorted(walked.commands) == sorted(["alter c1 = 300f", "option reltol=1e-3", "option gmin=1e-15"])


@pytest.mark.parametrize("command", ["option", "option reltol"])
def test_option_without_value_is_refused(command):
    with pytest.raises(ValueError, match="name=value"):
        Circuit(None, RC_DECK, "rc", None).alter(command)


def test_run_folder_that_cannot_be_made_is_named_every_time(tmp_path):
    # a regular file where the run folder should go stops even root from making it
    blocked = tmp_path / "run"
    blocked.write_text("not a folder\n")
    with pool.Workers(blocked, workers=1) as workers:
        for _ in range(2):
            with pytest.raises(OSError) as error:
                workers.run([(three_loads, (str(tmp_path / "cache"),))])
            assert str(blocked) in str(error.value)
            assert "one ngspice session" not in str(error.value)
