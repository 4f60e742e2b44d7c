"""The timed chains: their netlists and constraints, OpenSTA's paths, the SDF read-back and the comparisons."""

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from kavth.ring import bench, chain_stage, opensta, timed
from kavth.ring.chain import (CHAINS, CLOCK_HIGH_NS, CLOCK_PORT, INPUT_DELAY_NS, INPUT_SLEW_NS, constraints_text,
                              endpoints, verilog_text, write_chain)
from kavth.ring.netlist import RingError

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
NOMINAL = {cell: EXTRACTED / f"{cell}.spice" for chain in CHAINS.values() for cell in chain.cells}
LIBRARIES = {"tt": ROOT / "liberty" / "kavth_sc_hd__tt_025C_1v80.lib",
             "tt_dvth_p30": ROOT / "liberty" / "kavth_sc_hd__tt_025C_1v80_dvth_p30.lib"}
SAMPLES = ROOT / "sta" / "sdf"
ORDER = ["xinv", "xstart"] + [f"xstage{index}" for index in range(1, 12)] + ["xload"]


def spice_instances(path):
    """[(name, cell, {pin: net})] of every instance line, with pins from the file's own .subckt lines."""
    text = Path(path).read_text()
    ports = {found[0]: found[1].split() for found in re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE)}
    found = []
    for line in text.split("* chain\n", 1)[1].splitlines():
        tokens = line.split()
        found.append((tokens[0], tokens[-1], dict(zip(ports[tokens[-1]], tokens[1:-1]))))
    return found


def verilog_instances(text):
    return [(name, cell, dict(re.findall(r"\.(\w+)\(([^)]+)\)", pins)))
            for cell, name, pins in re.findall(r"^\s+(sky130\w+) (\w+) \((.*)\);$", text, re.MULTILINE)]


# netlists and constraints

@pytest.mark.parametrize("name", sorted(CHAINS))
def test_chain_netlist_order_loads_and_gate(name, tmp_path):
    chain = CHAINS[name]
    found = spice_instances(write_chain(name, NOMINAL, tmp_path / "chain.sp"))
    assert [item[0] for item in found] == ORDER
    assert [item[1] for item in found] == (["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__and2_1"]
                                           + [chain.ring.stage] * 11 + ["sky130_fd_sc_hd__inv_1"])
    inputs = {"sky130_fd_sc_hd__inv_1": "A", "sky130_fd_sc_hd__and2_1": "A", chain.ring.stage: chain.ring.stage_input}
    outputs = {"sky130_fd_sc_hd__inv_1": "Y", "sky130_fd_sc_hd__and2_1": "X", chain.ring.stage: chain.ring.stage_output}
    assert found[0][2]["A"] == "in"
    for (_, cell, pins), (_, after, next_pins) in zip(found, found[1:]):
        assert pins[outputs[cell]] == next_pins[inputs[after]]

    # every net between instances has one driver and one load, the last one the loading inverter
    users = {}
    for instance, cell, pins in found:
        for pin, net in pins.items():
            users.setdefault(net, []).append((instance, pin))
    for instance, cell, pins in found[:-1]:
        assert len(users[pins[outputs[cell]]]) == 2, users[pins[outputs[cell]]]
    assert users["n11"] == [("xstage11", chain.ring.stage_output), ("xload", "A")]
    assert users["in"] == [("xinv", "A")]
    assert users["nload"] == [("xload", "Y")]

    # GATE and B high in the transient, as in the rings
    assert all(pins["GATE"] == "vpwr" for _, cell, pins in found if cell == chain.ring.stage)
    assert found[1][2]["B"] == "vpwr"
    assert not re.search(r"(^|\s)(m|mult)\s*=", (tmp_path / "chain.sp").read_text(), re.IGNORECASE | re.MULTILINE)


@pytest.mark.parametrize("name", sorted(CHAINS))
def test_verilog_matches_the_transient(name, tmp_path):
    chain = CHAINS[name]
    spice = spice_instances(write_chain(name, NOMINAL, tmp_path / "chain.sp"))
    verilog = verilog_instances(verilog_text(name))
    assert [item[:2] for item in verilog] == [item[:2] for item in spice]
    for (_, cell, pins), (_, _, wired) in zip(verilog, spice):
        signal = {pin: net for pin, net in wired.items() if pin not in ("VPWR", "VPB", "VGND", "VNB", "GATE", "B")}
        assert {pin: pins[pin] for pin in signal} == signal
    gates = {pins["GATE"] for _, cell, pins in verilog if cell == chain.ring.stage}
    assert gates == ({CLOCK_PORT} if name == "latch" else {"1'b1"})
    assert verilog[1][2]["B"] == "1'b1"


def test_latch_chain_constraints_clock_every_gate():
    text = constraints_text("latch")
    clock = re.search(r"^create_clock -name (\S+) -period (\S+) -waveform \{0 (\S+)\} \[get_ports (\S+)\]$", text,
                      re.MULTILINE)
    assert clock and clock.group(1) == clock.group(4) == CLOCK_PORT
    assert float(clock.group(3)) == CLOCK_HIGH_NS < float(clock.group(2))
    launch = re.search(r"^set_input_delay (\S+) -clock (\S+) \[get_ports in\]$", text, re.MULTILINE)
    assert launch and launch.group(2) == CLOCK_PORT
    # launched after the rising edge and well inside the high phase
    assert 0 < float(launch.group(1)) == INPUT_DELAY_NS < CLOCK_HIGH_NS / 2
    assert f"set_input_transition {INPUT_SLEW_NS:g} [get_ports in]" in text
    assert "set_load 0 [get_ports n11]" in text
    assert f"module latch_chain (in, {CLOCK_PORT}, n11);" in verilog_text("latch")


def test_clock_gate_chain_has_no_clock():
    text = constraints_text("clock_gate")
    assert "create_clock" not in text and f"get_ports {CLOCK_PORT}" not in text
    assert re.search(r"^set_input_delay \S+ \[get_ports in\]$", text, re.MULTILINE)
    assert "module clock_gate_chain (in, n11);" in verilog_text("clock_gate")


# comparisons

@pytest.mark.parametrize("opensta_s, passed", [(1.1001e-9, False), (1.0999e-9, True), (0.8999e-9, False),
                                               (0.9001e-9, True)])
def test_chain_error_at_the_bound(opensta_s, passed):
    row = timed.compare_delay(opensta_s, 1e-9)
    assert row["passed"] is passed
    assert row["error"] == pytest.approx(opensta_s / 1e-9 - 1)


@pytest.mark.parametrize("opensta_s, transient_s", [(0.0, 1e-9), (1e-9, -1e-9), (float("nan"), 1e-9),
                                                    (None, 1e-9), ("1e-9", 1e-9)])
def test_garbled_chain_delay_fails(opensta_s, transient_s):
    with pytest.raises(RingError):
        timed.compare_delay(opensta_s, transient_s)


def test_stage_sums_by_hand():
    # three instances from in through a and b to c
    from kavth.ring.netlist import Instance

    instances = [Instance("x1", "inv", "A", "Y", "in", "a"), Instance("x2", "and", "A", "X", "a", "b"),
                 Instance("x3", "latch", "D", "Q", "b", "c")]
    opensta_s = {"in": 1.0e-9, "a": 1.03e-9, "b": 1.15e-9, "c": 1.40e-9}
    transient_s = {"in": 0.5e-9, "a": 0.52e-9, "b": 0.64e-9, "c": 0.89e-9}
    rows, totals = timed.stage_rows(instances, opensta_s, transient_s)
    assert [row["opensta_s"] for row in rows] == pytest.approx([30e-12, 120e-12, 250e-12])
    assert [row["transient_s"] for row in rows] == pytest.approx([20e-12, 120e-12, 250e-12])
    assert [row["error"] for row in rows] == pytest.approx([0.5, 0.0, 0.0], abs=1e-9)
    assert totals["opensta_s"] == pytest.approx(400e-12)
    assert totals["transient_s"] == pytest.approx(390e-12)
    with pytest.raises(RingError, match="x3: no transient time at c"):
        timed.stage_rows(instances, opensta_s, {net: value for net, value in transient_s.items() if net != "c"})


def test_sdf_difference_just_past_a_picosecond():
    assert timed.compare_sdf(2.0e-9, 2.0e-9 + 0.999e-12)["passed"]
    assert not timed.compare_sdf(2.0e-9, 2.0e-9 + 1.001e-12)["passed"]
    assert not timed.compare_sdf(2.0e-9, 2.0e-9 - 1.001e-12)["passed"]


# the transient's crossings

def chain_waves(chain, times, vdd=1.8, ramp=60e-12, stop=14e-9, runt=None):
    """Sampled straight ramps: the input falls at its first time and rises at its second, and every
    later net follows inverted at its own times. runt = (net, share) stops that net's first swing short."""
    grid = np.arange(0.0, stop, 1e-12)
    waves = {}
    for net in chain.nets:
        first, second = times[net]
        high_first = net == "in"
        points = [(0.0, high_first), (first - ramp / 2, high_first), (first + ramp / 2, not high_first),
                  (second - ramp / 2, not high_first), (second + ramp / 2, high_first), (stop, high_first)]
        levels = [vdd * level for _, level in points]
        if runt and runt[0] == net:
            levels[2] = levels[3] = runt[1] * vdd
        waves[net] = np.interp(grid, [time for time, _ in points], levels)
    return bench.summarise_waves(grid, waves, vdd)


def test_transient_crossings_of_a_synthetic_chain():
    chain = CHAINS["clock_gate"]
    edges = [(0.5e-9, 0), (3.97e-9, 1)]
    times = {net: (0.5e-9 + 0.1e-9 * index, 3.97e-9 + 0.12e-9 * index) for index, net in enumerate(chain.nets)}
    found = timed.transient_edges(chain_waves(chain, times), chain, edges, {"rise": 67e-12, "fall": 67e-12})
    assert found["fall"]["n11"] - found["fall"]["in"] == pytest.approx(1.3e-9, abs=1e-13)
    assert found["rise"]["n11"] - found["rise"]["in"] == pytest.approx(13 * 0.12e-9, abs=1e-13)

    with pytest.raises(RingError, match="n5 does not settle"):
        timed.transient_edges(chain_waves(chain, times, runt=("n5", 0.7)), chain, edges,
                              {"rise": 67e-12, "fall": 67e-12})


# OpenSTA

@pytest.fixture(scope="module")
def timings(tmp_path_factory):
    """Each chain timed by OpenSTA with both committed libraries, SDF written and read back."""
    assert shutil.which("sta"), "OpenSTA (sta) is not on PATH"
    root = tmp_path_factory.mktemp("chains")
    found = {}
    for name in CHAINS:
        (root / name).mkdir()
        (root / name / "chain.v").write_text(verilog_text(name))
        (root / name / "chain.sdc").write_text(constraints_text(name))
        for scenario, library in LIBRARIES.items():
            found[(name, scenario)] = chain_stage.time_chain(name, scenario, library, root / name / scenario)
    return root, found


def test_every_timing_reads_back_from_its_sdf(timings):
    _, found = timings
    for key, item in found.items():
        assert not item["unannotated"], key
        assert all(row["passed"] for row in item["readback"].values()), key


def test_latch_path_is_carried_through_every_latch(timings):
    """A piece that starts at GATE instead of the previous latch's D would drop the chain's edge."""
    root, _ = timings
    folder = root / "latch" / "tt"
    output = opensta.parse((folder / "time.log").read_text(), "time.log")
    assert len([path for path in output.paths if path.given_ns is not None]) == 2 * 11
    output.paths[3].given_ns = None
    with pytest.raises(RingError, match="path to xstage4/D: starts at xstage3 with None ns given"):
        timed.opensta_chain(output, "latch")


def test_one_stage_against_a_hand_lookup(timings):
    """xinv's fall for a rising input, bilinear in inv_1's cell_fall at the input slew and at the
    and2_1 A pin's fall capacitance, which is all that loads it."""
    from kavth.cell import liberty

    _, found = timings
    arrivals = found[("latch", "tt")]["timing"]["rise"]["arrivals_s"]
    delay_ns = (arrivals["n12"] - arrivals["in"]) * 1e9

    library = liberty.read_library(LIBRARIES["tt"])
    load = float(library.get_group("cell", "sky130_fd_sc_hd__and2_1").get_group("pin", "A")["fall_capacitance"])
    [timing] = library.get_group("cell", "sky130_fd_sc_hd__inv_1").get_group("pin", "Y").get_groups("timing")

    def table(name):
        group = timing.get_group(name)
        return (group.get_array("index_1")[0], group.get_array("index_2")[0], group.get_array("values"))

    def bilinear(slews, loads, values, slew, cap):
        i = int(np.searchsorted(slews, slew)) - 1
        j = int(np.searchsorted(loads, cap)) - 1
        x = (slew - slews[i]) / (slews[i + 1] - slews[i])
        y = (cap - loads[j]) / (loads[j + 1] - loads[j])
        return ((1 - x) * (1 - y) * values[i][j] + x * (1 - y) * values[i + 1][j]
                + (1 - x) * y * values[i][j + 1] + x * y * values[i + 1][j + 1])

    slews, loads, values = table("cell_fall")
    # off the grid in both axes, so the lookup is a real interpolation
    assert INPUT_SLEW_NS not in slews and load not in loads
    interpolated = bilinear(slews, loads, values, INPUT_SLEW_NS, load)
    assert delay_ns == pytest.approx(interpolated, rel=1e-4)
    other = bilinear(*table("cell_rise"), INPUT_SLEW_NS, load)
    assert abs(other / interpolated - 1) > 0.2


def test_garbled_sdf_fails(timings, tmp_path):
    root, found = timings
    folder = root / "clock_gate" / "tt"
    text = Path(found[("clock_gate", "tt")]["sdf"]).read_text()
    broken = tmp_path / "clock_gate" / "tt"
    broken.mkdir(parents=True)
    for name in ("chain.v", "chain.sdc"):
        shutil.copy(folder.parent / name, broken.parent / name)
    (broken / "chain.sdf").write_text(text[:len(text) // 2])
    settings = {"liberty": LIBRARIES["tt"], "library_name": "x", "verilog": broken.parent / "chain.v",
                "top": "clock_gate_chain", "sdc": broken.parent / "chain.sdc", "endpoints": ["n11"],
                "sdf": broken / "chain.sdf"}
    with pytest.raises(opensta.StaError, match=r"chain.sdf line \d+, syntax error"):
        opensta.run(opensta.READ_SCRIPT, settings, broken, "read_sdf")


def test_sdf_missing_a_cell_is_not_annotated(timings, tmp_path):
    root, found = timings
    text = Path(found[("clock_gate", "tt")]["sdf"]).read_text()
    at = text.index("(INSTANCE xstage3)")
    start, end = text.rfind("\n (CELL", 0, at) + 1, text.index("\n (CELL", at) + 1
    (tmp_path / "chain.sdf").write_text(text[:start] + text[end:])
    settings = {"liberty": LIBRARIES["tt"], "library_name": "x", "verilog": root / "clock_gate" / "chain.v",
                "top": "clock_gate_chain", "sdc": root / "clock_gate" / "chain.sdc", "endpoints": ["n11"],
                "sdf": tmp_path / "chain.sdf"}
    output = opensta.run(opensta.READ_SCRIPT, settings, tmp_path, "read_sdf")
    problems = timed.annotation_problems(output)
    assert "cell arcs: 1 of 15 not annotated" in problems
    assert any("xstage3/CLK -> xstage3/GCLK" in item for item in problems)


def test_sdf_delays_are_what_the_read_back_times(timings, tmp_path):
    """One arc made 50 ps slower in the SDF must move the read-back delay by 50 ps, so the read-back
    times the annotated values and not the library's."""
    root, found = timings
    text = Path(found[("clock_gate", "tt")]["sdf"]).read_text()
    at = text.index("(INSTANCE xstage5)")
    found_arc = re.compile(r"\(IOPATH CLK GCLK \((\S+)::\S+\) \((\S+)::\S+\)\)").search(text, at)
    rise, fall = (float(value) for value in found_arc.groups())
    slower = f"(IOPATH CLK GCLK ({rise:.6f}::{rise:.6f}) ({fall + 0.05:.6f}::{fall + 0.05:.6f}))"
    (tmp_path / "chain.sdf").write_text(text[:found_arc.start()] + slower + text[found_arc.end():])
    settings = {"liberty": LIBRARIES["tt"], "library_name": "x", "verilog": root / "clock_gate" / "chain.v",
                "top": "clock_gate_chain", "sdc": root / "clock_gate" / "chain.sdc", "endpoints": ["n11"],
                "sdf": tmp_path / "chain.sdf"}
    again = timed.opensta_chain(opensta.run(opensta.READ_SCRIPT, settings, tmp_path, "read_sdf"), "clock_gate")
    first = found[("clock_gate", "tt")]["timing"]
    # a rising input makes every stage's output fall
    row = timed.compare_sdf(first["rise"]["delay_s"], again["rise"]["delay_s"])
    assert not row["passed"] and row["difference_s"] == pytest.approx(50e-12, abs=0.01e-12)
    assert timed.compare_sdf(first["fall"]["delay_s"], again["fall"]["delay_s"])["passed"]


@pytest.mark.parametrize("line", ["Warning: chain.sdc line 3, port 'n12' not found.",
                                  "Error: 170 chain.sdf line 119, syntax error",
                                  "something OpenSTA printed that nothing reads"])
def test_output_with_a_stray_line_fails(timings, line):
    root, _ = timings
    lines = (root / "latch" / "tt" / "time.log").read_text().splitlines()
    opensta.parse("\n".join(lines), "time.log")
    lines.insert(20, line)
    with pytest.raises(opensta.StaError, match="line 21"):
        opensta.parse("\n".join(lines), "time.log")


def test_missing_path_fails():
    with pytest.raises(opensta.StaError, match="no path to n11"):
        opensta.parse("kavth path rise n11\nNo paths found.\nkavth end\n", "x.log")
    with pytest.raises(opensta.StaError, match="stops inside a report"):
        opensta.parse("kavth path rise n11\n", "x.log")


# the committed samples

@pytest.mark.parametrize("name", sorted(CHAINS))
@pytest.mark.parametrize("scenario", sorted(LIBRARIES))
def test_committed_sdf_sample_reads_back(name, scenario, tmp_path):
    sample = SAMPLES / chain_stage.sample_name(name, scenario)
    lines = sample.read_text().splitlines()
    assert lines[0] == "(DELAYFILE"
    assert lines[1].startswith("// Written by sta/time_chain.tcl (OpenSTA write_sdf)")
    assert f'(DESIGN "{CHAINS[name].top}")' in lines[3]
    (tmp_path / "chain.v").write_text(verilog_text(name))
    (tmp_path / "chain.sdc").write_text(constraints_text(name))
    settings = {"liberty": LIBRARIES[scenario], "library_name": LIBRARIES[scenario].stem,
                "verilog": tmp_path / "chain.v", "top": CHAINS[name].top, "sdc": tmp_path / "chain.sdc",
                "endpoints": endpoints(name), "sdf": sample}
    output = opensta.run(opensta.READ_SCRIPT, settings, tmp_path, "read_sdf")
    assert not timed.annotation_problems(output)
    timed.opensta_chain(output, name)


def test_chain_schedule_leaves_a_ring_period_for_each_edge():
    for chain in CHAINS.values():
        edges, stop = timed.schedule(chain)
        assert [level for _, level in edges] == [0, 1]
        assert edges[1][0] - edges[0][0] == pytest.approx(chain.ring.expected_period_s)
        assert stop - edges[1][0] == pytest.approx(chain.ring.expected_period_s)
