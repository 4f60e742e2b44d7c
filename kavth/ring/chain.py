"""The rings cut open at the inverter into timed chains, written as SPICE, Verilog and constraints."""

import hashlib
from dataclasses import dataclass

from kavth import files
from kavth.ring.netlist import INVERTER, SUPPLY_NETS, Instance, RingError, instance_line, read_cells, ring_of

INPUT_NET = "in"
LOAD = "xload"
LOAD_NET = "nload"
# the clock port of a chain whose stages need one, and the constant of a pin held high
CLOCK_PORT = "gate"
HIGH = "1'b1"

# constraints, in ns and pF as the libraries are written
INPUT_SLEW_NS = 0.04
INPUT_DELAY_NS = 1.0
CLOCK_PERIOD_NS = 20.0
CLOCK_HIGH_NS = 10.0


@dataclass(frozen=True)
class Chain:
    """A ring opened at the inverter's input: the inverter, the start gate and the stages, in that
    order, with the last stage loaded by one more inverter."""
    ring: object
    # the stage pin that OpenSTA must see clocked, or None when the stage's arc is combinational
    clock_pin: str = None

    @property
    def name(self):
        return self.ring.name

    @property
    def top(self):
        return f"{self.name}_chain"

    @property
    def instances(self):
        """The timed instances from the chain's input to its output, each loading only the next."""
        loop = list(self.ring.loop)
        at = next(index for index, item in enumerate(loop) if item.cell == INVERTER)
        found = loop[at:] + loop[:at]
        found[0] = found[0]._replace(net_in=INPUT_NET)
        return tuple(found)

    @property
    def load(self):
        return Instance(LOAD, INVERTER, "A", "Y", self.output_net, LOAD_NET)

    @property
    def output_net(self):
        return self.instances[-1].net_out

    @property
    def stages(self):
        return [item for item in self.instances if item.cell == self.ring.stage]

    @property
    def nets(self):
        """The chain's input and every timed instance's output, in order."""
        return (INPUT_NET,) + tuple(item.net_out for item in self.instances)

    @property
    def cells(self):
        return self.ring.cells

    def held(self, instance):
        """{pin: None} of the pins held high on an instance; the stage pin on the clock is left out."""
        held = {}
        if instance.cell == self.ring.stage:
            held.update({pin: None for pin, _ in self.ring.tied if pin != self.clock_pin})
        if instance.name == "xstart":
            held["B"] = None
        return held

    def connections(self, instance):
        """{pin: net} in the transient, where every held pin and the clocked pin sit on VPWR."""
        pins = {instance.input: instance.net_in, instance.output: instance.net_out}
        pins.update({pin: SUPPLY_NETS["VPWR"] for pin in self.held(instance)})
        if self.clock_pin and instance.cell == self.ring.stage:
            pins[self.clock_pin] = SUPPLY_NETS["VPWR"]
        return pins


CHAINS = {
    # dlxtp_1's D to Q arc only enters OpenSTA's graph with GATE clocked
    "latch": Chain(ring_of("latch"), clock_pin="GATE"),
    "clock_gate": Chain(ring_of("clock_gate")),
}


def chain_of(chain):
    if isinstance(chain, Chain):
        return chain
    if chain not in CHAINS:
        raise RingError(f"no chain named {chain!r} (defined: {', '.join(CHAINS)})")
    return CHAINS[chain]


# transistor level

def chain_text(chain, netlists):
    """(text, {cell: (path, Netlist)}) of the chain as a top-level block of subcircuits and instances;
    the deck adds the supplies and the input source."""
    chain = chain_of(chain)
    cells = read_cells(chain.ring, netlists)
    lines = [f"* kavth {chain.name} chain: {INVERTER}, the start gate with B high and {len(chain.stages)} "
             f"{chain.ring.stage} stages, loaded by one {INVERTER}"]
    for cell, (path, _) in cells.items():
        text = path.read_text(encoding="utf-8")
        lines.append(f"* {cell} from {path.name}, sha256 {hashlib.sha256(text.encode()).hexdigest()}")
        lines += text.rstrip("\n").splitlines()
    lines.append("* chain")
    for instance in chain.instances + (chain.load,):
        lines.append(instance_line(chain, instance, cells[instance.cell][1].ports, "chain"))
    return "\n".join(lines) + "\n", cells


def write_chain(chain, netlists, out):
    return files.write_text(out, chain_text(chain, netlists)[0])


# gate level

def verilog_text(chain):
    """The chain as a structural module for OpenSTA: supplies are left to the Liberty's pg_pins."""
    chain = chain_of(chain)
    ports = [INPUT_NET] + ([CLOCK_PORT] if chain.clock_pin else []) + [chain.output_net]
    wires = [net for net in chain.nets[1:] if net != chain.output_net] + [LOAD_NET]
    lines = [f"// kavth {chain.name} chain, written by kavth.ring.chain",
             f"module {chain.top} ({', '.join(ports)});",
             *(f"  input {port};" for port in ports[:-1]),
             f"  output {chain.output_net};",
             f"  wire {', '.join(wires)};"]
    for instance in chain.instances + (chain.load,):
        pins = {instance.input: instance.net_in, instance.output: instance.net_out}
        pins.update({pin: HIGH for pin in chain.held(instance)})
        if chain.clock_pin and instance.cell == chain.ring.stage:
            pins[chain.clock_pin] = CLOCK_PORT
        wired = ", ".join(f".{pin}({net})" for pin, net in pins.items())
        lines.append(f"  {instance.cell} {instance.name} ({wired});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def constraints_text(chain, slew_ns=INPUT_SLEW_NS):
    """SDC of the chain: the transient's input slew, no load beyond the loading inverter, and for a
    latch chain one clock on every GATE."""
    chain = chain_of(chain)
    lines = [f"# kavth {chain.name} chain, written by kavth.ring.chain"]
    if chain.clock_pin:
        # the latches are transparent for the whole high phase, and the input is launched inside it,
        # so OpenSTA carries the edge from D to Q of every stage by time borrowing
        lines += [f"create_clock -name {CLOCK_PORT} -period {CLOCK_PERIOD_NS:g} -waveform {{0 {CLOCK_HIGH_NS:g}}} "
                  f"[get_ports {CLOCK_PORT}]",
                  f"set_input_transition {slew_ns:g} [get_ports {CLOCK_PORT}]",
                  f"set_input_delay {INPUT_DELAY_NS:g} -clock {CLOCK_PORT} [get_ports {INPUT_NET}]"]
    else:
        lines.append(f"set_input_delay {INPUT_DELAY_NS:g} [get_ports {INPUT_NET}]")
    lines += [f"set_input_transition {slew_ns:g} [get_ports {INPUT_NET}]",
              f"set_load 0 [get_ports {chain.output_net}]"]
    return "\n".join(lines) + "\n"


def endpoints(chain):
    """Where OpenSTA's paths end: every clocked stage's input, since a latch starts a new path, and
    the chain's output."""
    chain = chain_of(chain)
    found = [f"{item.name}/{item.input}" for item in chain.stages] if chain.clock_pin else []
    return found + [chain.output_net]
