"""The shift convention in ngspice: each model's cc threshold moves by the scenario's shift."""

from pathlib import Path

import numpy as np
import pytest

from kavth.cell.netlist import read_netlist, write_shifted
from kavth.device.shift import polarity
from kavth.spice import kit, pool
from kavth.spice.circuit import Circuit

MODELS = Path(__file__).parent / "cases" / "shift_models.spice"

SHIFT_MV = 30.0
TOLERANCE_MV = 0.5
VDS = 0.05
SWEEP = "dc vgate 0 1.8 0.001"
# constant-current threshold, per square with W and L in um
CURRENT_PER_SQUARE = 0.1e-6


def renamed(source, target, name):
    """A copy of a one-subcircuit netlist with the subcircuit called `name`."""
    old = read_netlist(source).name
    lines = []
    for line in Path(source).read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() in (".subckt", ".ends") and words[1] == old:
            line = " ".join([words[0], name, *words[2:]])
        lines.append(line)
    Path(target).write_text("\n".join(lines) + "\n")
    return target


def drain_source(instance, device):
    return f"vdrain_{instance}_{device.name.lower()}"


def deck(netlist, subcircuits):
    """Every instance side by side. NMOS gates are on the sweep and PMOS gates on its mirror below
    ground; sources and bodies are at ground and each drain has its own source."""
    lines = ["* shift check: each model as drawn and shifted",
             f".lib {kit.model_library()} tt",
             ".temp 25",
             ".option reltol=1e-5 abstol=1e-14"]
    lines += [f".include {path}" for _, path in subcircuits.values()]
    lines += ["vgate gate_n 0 0", "egate gate_p 0 gate_n 0 -1"]
    for instance, (name, _) in subcircuits.items():
        nodes = {}
        for device in netlist.transistors:
            kind = polarity(device.model)
            drain = f"drain_{instance}_{device.name.lower()}"
            lines.append(f"{drain_source(instance, device)} {drain} 0 {VDS if kind == 'n' else -VDS}")
            nodes.update({device.drain: drain, device.gate: f"gate_{kind}",
                          device.source: "0", device.body: "0"})
        lines.append(f"x{instance} {' '.join(nodes[port] for port in netlist.ports)} {name}")
    return lines


# the job, module level so that a spawned worker can import it

def drain_currents(session, sources):
    return {"sweep": session.vector("v-sweep").tolist(),
            **{name: session.vector(f"{name}#branch").tolist() for name in sources}}


def sweep(session, lines, sources):
    circuit = Circuit(session, lines, "shift_models", cache=None)
    return circuit.run(SWEEP, drain_currents, sources)


def threshold(sweep_volts, current, width, length):
    """abs(Vgs) where abs(Id) first reaches 0.1 uA x W/L, linear between the samples either side."""
    level = CURRENT_PER_SQUARE * width / length
    current = np.abs(np.asarray(current))
    above = np.nonzero(current >= level)[0]
    assert above.size and above[0] > 0, f"abs(Id) does not cross {level:.4g} A inside the sweep"
    k = above[0] - 1
    share = (level - current[k]) / (current[k + 1] - current[k])
    return sweep_volts[k] + share * (sweep_volts[k + 1] - sweep_volts[k])


@pytest.fixture(scope="module")
def thresholds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("shift")
    netlist = read_netlist(MODELS)
    shifted = write_shifted(MODELS, folder / "shift_models_dvth_p30.spice", SHIFT_MV, SHIFT_MV)
    name = f"{netlist.name}_shifted"
    subcircuits = {"original": (netlist.name, MODELS),
                   "shifted": (name, renamed(shifted, folder / f"{name}.spice", name))}
    sources = [drain_source(instance, device) for instance in subcircuits for device in netlist.transistors]
    [(result, stats)] = pool.run_jobs([(sweep, (deck(netlist, subcircuits), sources))],
                                      run_root=str(folder / "run"))
    assert stats["parses"] == 1
    volts = np.asarray(result["sweep"])
    found = {}
    for device in netlist.transistors:
        size = {key.lower(): float(value) for key, value in device.parameters}
        found[device.name] = {
            instance: threshold(volts, result[drain_source(instance, device)], size["w"], size["l"])
            for instance in subcircuits}
    return found


def test_every_model_moves_by_the_shift(thresholds):
    changes = {name: 1000 * (found["shifted"] - found["original"]) for name, found in thresholds.items()}
    listed = ", ".join(f"{name} {change:+.3f} mV" for name, change in changes.items())
    assert all(abs(change - SHIFT_MV) <= TOLERANCE_MV for change in changes.values()), (
        f"cc threshold change, shifted minus original, not {SHIFT_MV:+g} mV within {TOLERANCE_MV} mV: {listed}")
