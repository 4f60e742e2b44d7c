"""The rings' loop order and the ring netlists written from the cell netlists."""

import re
from pathlib import Path

import pytest

from kavth.cell import netlist as cell_netlist
from kavth.ring.netlist import RINGS, RingError, write_ring

EXTRACTED = Path(__file__).parent / "fixtures" / "extracted"
CELLS = ["sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__inv_1",
         "sky130_fd_sc_hd__and2_1"]
NOMINAL = {cell: EXTRACTED / f"{cell}.spice" for cell in CELLS}
OUTPUTS = {"Q", "GCLK", "Y", "X"}
INPUTS = {"D", "CLK", "A", "B"}


def instances(path):
    """{name: (cell, {pin: net})} of every instance line, with pins from the file's own .subckt lines."""
    text = Path(path).read_text()
    ports = {found[0]: found[1].split() for found in re.findall(r"^\.subckt\s+(\S+)\s+(.*)$", text, re.MULTILINE)}
    found = {}
    for line in text.splitlines():
        if line.lower().startswith("xstage") or line.lower().startswith(("xinv ", "xstart ")):
            tokens = line.split()
            cell = tokens[-1]
            assert len(tokens[1:-1]) == len(ports[cell]), line
            found[tokens[0]] = (cell, dict(zip(ports[cell], tokens[1:-1])))
    return found


def test_loop_order():
    for ring in RINGS.values():
        loop = ring.loop
        assert len(loop) == 13
        assert [item.name for item in loop] == [f"xstage{index}" for index in range(1, 12)] + ["xinv", "xstart"]
        assert [item.cell for item in loop[:11]] == [ring.stage] * 11
        assert loop[11][1:4] == ("sky130_fd_sc_hd__inv_1", "A", "Y")
        assert loop[12][1:4] == ("sky130_fd_sc_hd__and2_1", "A", "X")
        for item, after in zip(loop, loop[1:] + loop[:1]):
            assert item.net_out == after.net_in
        assert len({item.net_out for item in loop}) == 13
    assert RINGS["latch"].loop[0][1:4] == ("sky130_fd_sc_hd__dlxtp_1", "D", "Q")
    assert RINGS["clock_gate"].loop[0][1:4] == ("sky130_fd_sc_hd__dlclkp_2", "CLK", "GCLK")


@pytest.mark.parametrize("name", sorted(RINGS))
def test_each_net_has_one_driver_and_one_load(name, tmp_path):
    ring = RINGS[name]
    found = instances(write_ring(name, NOMINAL, tmp_path / "ring.sp"))
    assert sorted(found) == sorted(item.name for item in ring.loop)

    pins = {}
    for instance, (_, nets) in found.items():
        for pin, net in nets.items():
            pins.setdefault(net, []).append((instance, pin))
    for item in ring.loop:
        on_net = pins[item.net_out]
        assert [pin for _, pin in on_net if pin in OUTPUTS] == [item.output]
        assert len(on_net) == 2, on_net
        load = [entry for entry in on_net if entry[1] in INPUTS]
        following = ring.loop[(ring.loop.index(item) + 1) % len(ring.loop)]
        assert load == [(following.name, following.input)]

    assert pins["start"] == [("xstart", "B")]
    gates = [(instance, net) for instance, (_, nets) in found.items() for pin, net in nets.items() if pin == "GATE"]
    assert len(gates) == 11 and all(net == "vpwr" for _, net in gates)
    for instance, (_, nets) in found.items():
        assert (nets["VPWR"], nets["VPB"], nets["VGND"], nets["VNB"]) == ("vpwr", "vpb", "vgnd", "vnb"), instance


def test_one_subcircuit_a_cell_and_no_multiplier(tmp_path):
    text = write_ring("clock_gate", NOMINAL, tmp_path / "ring.sp").read_text()
    for cell in ("sky130_fd_sc_hd__dlclkp_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__and2_1"):
        assert len(re.findall(rf"^\.subckt {cell} ", text, re.MULTILINE)) == 1
    assert "sky130_fd_sc_hd__dlxtp_1" not in text
    assert not re.search(r"(^|\s)(m|mult)\s*=", text, re.IGNORECASE | re.MULTILINE)


def test_shifted_netlists_are_taken_as_given(tmp_path):
    shifted = {}
    for cell in CELLS:
        shifted[cell] = cell_netlist.write_shifted(NOMINAL[cell], tmp_path / f"{cell}.sp", 30, 30)
    text = write_ring("latch", shifted, tmp_path / "ring.sp").read_text()
    latch = cell_netlist.read_netlist(shifted["sky130_fd_sc_hd__dlxtp_1"])
    assert text.count("Idvth_") == sum(len(cell_netlist.read_netlist(shifted[cell]).currents)
                                       for cell in ("sky130_fd_sc_hd__dlxtp_1", "sky130_fd_sc_hd__inv_1",
                                                    "sky130_fd_sc_hd__and2_1"))
    assert len(latch.currents) == len(latch.transistors)


@pytest.mark.parametrize("name", sorted(RINGS))
def test_missing_cell_netlist_is_named(name, tmp_path):
    given = dict(NOMINAL)
    del given["sky130_fd_sc_hd__inv_1"]
    with pytest.raises(RingError, match=f"ring {name}: no netlist given for sky130_fd_sc_hd__inv_1"):
        write_ring(name, given, tmp_path / "ring.sp")

    given = dict(NOMINAL, sky130_fd_sc_hd__and2_1=tmp_path / "nowhere.sp")
    with pytest.raises(RingError, match="the netlist of sky130_fd_sc_hd__and2_1 is missing"):
        write_ring(name, given, tmp_path / "ring.sp")
    assert not (tmp_path / "ring.sp").exists()


def test_wrong_netlists_are_refused(tmp_path):
    given = dict(NOMINAL, sky130_fd_sc_hd__inv_1=NOMINAL["sky130_fd_sc_hd__and2_1"])
    with pytest.raises(RingError, match="defines sky130_fd_sc_hd__and2_1, not sky130_fd_sc_hd__inv_1"):
        write_ring("latch", given, tmp_path / "ring.sp")

    repeated = tmp_path / "inv_1.spice"
    text = NOMINAL["sky130_fd_sc_hd__inv_1"].read_text()
    repeated.write_text(re.sub(r"^(X0 .*)$", r"\1 m=2", text, count=1, flags=re.MULTILINE))
    with pytest.raises(RingError, match="X0 has m="):
        write_ring("latch", dict(NOMINAL, sky130_fd_sc_hd__inv_1=repeated), tmp_path / "ring.sp")

    with pytest.raises(RingError, match="no ring named 'nokit'"):
        write_ring("nokit", NOMINAL, tmp_path / "ring.sp")


def test_storage_node_of_the_clock_gate():
    """a_643_307 is the latch output M: an inverter drives it from the latch node, and it gates the
    NAND with CLK that drives GCLK's inverter."""
    storage = RINGS["clock_gate"].storage
    cell = cell_netlist.read_netlist(NOMINAL["sky130_fd_sc_hd__dlclkp_2"])
    devices = cell.transistors

    # driven by one inverter
    drivers = [card for card in devices if storage in (card.drain, card.source) and card.gate != storage]
    assert len(drivers) == 2 and len({card.gate for card in drivers}) == 1
    assert {card.model.split("__")[1][:4] for card in drivers} == {"nfet", "pfet"}
    assert {card.source if card.drain == storage else card.drain for card in drivers} == {"VPWR", "VGND"}

    # the NAND of M and CLK that drives the GCLK inverter
    gclk_gates = {card.gate for card in devices if "GCLK" in (card.drain, card.source)}
    assert len(gclk_gates) == 1
    nand = gclk_gates.pop()
    pulls = [card for card in devices if nand in (card.drain, card.source)]
    ups = [card for card in pulls if "pfet" in card.model]
    downs = [card for card in pulls if "nfet" in card.model]
    assert sorted(card.gate for card in ups) == sorted(["CLK", storage])
    assert all({card.drain, card.source} == {nand, "VPWR"} for card in ups)
    assert [card.gate for card in downs] == [storage]
    middle = downs[0].drain if downs[0].source == nand else downs[0].source
    below = [card for card in devices if middle in (card.drain, card.source) and card is not downs[0]]
    assert [(card.gate, {card.drain, card.source}) for card in below] == [("CLK", {middle, "VGND"})]
