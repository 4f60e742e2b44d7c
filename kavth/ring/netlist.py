"""The two rings, their loop order, and the ring netlist written from the cell netlists."""

import hashlib
from dataclasses import dataclass
from pathlib import Path
from typing import NamedTuple

from kavth import files
from kavth.cell.netlist import NetlistError, read_netlist

STAGES = 11
INVERTER = "sky130_fd_sc_hd__inv_1"
START_GATE = "sky130_fd_sc_hd__and2_1"
START_NET = "start"
SUPPLY_NETS = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb"}


class RingError(ValueError):
    pass


class Instance(NamedTuple):
    name: str
    cell: str
    input: str
    output: str
    net_in: str
    net_out: str


@dataclass(frozen=True)
class Ring:
    name: str
    stage: str
    stage_input: str
    stage_output: str
    # pins of every stage held at a fixed net, GATE on VPWR in both rings
    tied: tuple
    # the stage latch's storage node in the extracted netlist, where a dead state can sit
    storage: str = None
    # nominal period on the extracted netlists, which sets the length of a run
    expected_period_s: float = None
    stages: int = STAGES

    @property
    def nets(self):
        """Loop nets in order: n0 is stage 1's input, nK stage K's output, the last the inverter's output."""
        return tuple(f"n{index}" for index in range(self.stages + 2))

    @property
    def loop(self):
        """Instances around the loop from stage 1 to the start gate; each net loads only the next one's input."""
        nets = self.nets
        found = [Instance(f"xstage{index}", self.stage, self.stage_input, self.stage_output,
                          nets[index - 1], nets[index]) for index in range(1, self.stages + 1)]
        found.append(Instance("xinv", INVERTER, "A", "Y", nets[-2], nets[-1]))
        found.append(Instance("xstart", START_GATE, "A", "X", nets[-1], nets[0]))
        return tuple(found)

    @property
    def cells(self):
        return tuple(dict.fromkeys(instance.cell for instance in self.loop))

    def connections(self, instance):
        """{pin: net} of one instance, without its supplies."""
        pins = {instance.input: instance.net_in, instance.output: instance.net_out}
        if instance.cell == self.stage:
            pins.update(self.tied)
        if instance.name == "xstart":
            pins["B"] = START_NET
        return pins

    def storage_node(self, instance):
        if self.storage is None:
            raise RingError(f"ring {self.name}: the {self.stage} stage has no storage node named")
        return f"{instance}.{self.storage}"


RINGS = {
    "latch": Ring("latch", "sky130_fd_sc_hd__dlxtp_1", "D", "Q", (("GATE", "vpwr"),),
                  expected_period_s=6.42e-9),
    # a_643_307 is the latch output M of the clock gate, in GCLK = CLK & M
    "clock_gate": Ring("clock_gate", "sky130_fd_sc_hd__dlclkp_2", "CLK", "GCLK", (("GATE", "vpwr"),),
                       storage="a_643_307", expected_period_s=3.47e-9),
}


def ring_of(ring):
    if isinstance(ring, Ring):
        return ring
    if ring not in RINGS:
        raise RingError(f"no ring named {ring!r} (defined: {', '.join(RINGS)})")
    return RINGS[ring]


def read_cells(ring, netlists):
    """{cell: (path, Netlist)} of every cell in the ring; a missing or unreadable netlist is named."""
    found = {}
    for cell in ring.cells:
        if cell not in netlists:
            raise RingError(f"ring {ring.name}: no netlist given for {cell}")
        path = Path(netlists[cell])
        if not path.is_file():
            raise RingError(f"ring {ring.name}: the netlist of {cell} is missing at {path}")
        try:
            netlist = read_netlist(path)
        except NetlistError as error:
            raise RingError(f"ring {ring.name}: {cell}: {error}") from error
        if netlist.name != cell:
            raise RingError(f"ring {ring.name}: {path} defines {netlist.name}, not {cell}")
        for card in netlist.transistors:
            multiplier = [key for key, _ in card.parameters if key.lower() in ("m", "mult")]
            if multiplier:
                raise RingError(f"ring {ring.name}: {path}, line {card.line}: {card.name} has {multiplier[0]}=")
        found[cell] = (path, netlist)
    return found


def instance_line(ring, instance, ports, kind="ring"):
    """The instance line of `instance` in a ring, or in a chain cut from one (kind "chain")."""
    pins = dict(SUPPLY_NETS, **ring.connections(instance))
    unknown = [port for port in ports if port not in pins]
    unused = [pin for pin in pins if pin not in ports]
    if unknown or unused:
        raise RingError(f"{kind} {ring.name}: {instance.cell} has ports {' '.join(ports)}, which do not match "
                        f"the pins the {kind} wires ({' '.join(pins)})")
    return " ".join([instance.name, *(pins[port] for port in ports), instance.cell])


def ring_text(ring, netlists):
    """(text, {cell: (path, Netlist)}) of the ring as a top-level block: each cell's subcircuit as
    given, then every instance. The block holds no source, so a deck adds the supplies, START and
    the initial state."""
    ring = ring_of(ring)
    cells = read_cells(ring, netlists)
    lines = [f"* kavth {ring.name} ring: {ring.stages} {ring.stage} stages ({ring.stage_input} to "
             f"{ring.stage_output}), {INVERTER} and {START_GATE} with START on B"]
    for cell, (path, _) in cells.items():
        text = path.read_text(encoding="utf-8")
        lines.append(f"* {cell} from {path.name}, sha256 {hashlib.sha256(text.encode()).hexdigest()}")
        lines += text.rstrip("\n").splitlines()
    lines.append("* loop")
    lines += [instance_line(ring, instance, cells[instance.cell][1].ports) for instance in ring.loop]
    return "\n".join(lines) + "\n", cells


def write_ring(ring, netlists, out):
    """Write the ring netlist to `out` from {cell: netlist}; every instance of a cell uses that one."""
    return files.write_text(out, ring_text(ring, netlists)[0])
