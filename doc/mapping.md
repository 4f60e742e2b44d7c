# Mapping a design onto the written libraries

The specification asks that Yosys maps a small design with every cell library we write. Our design
is synth/register_bank.v, a register bank of the kind that sits beside a ring oscillator on a test
chip. Bank A holds eight bits with an asynchronous active-low reset and runs on a clock gated by
bank_enable. Bank B holds eight bits that load while write_enable is high. One scan flop holds a
status bit, which is set when bank A is all ones and bank B all zeros.

| register | bits | clock | reset or enable | cell |
|---|---|---|---|---|
| reset_bank | 8 | gated_clk | reset_n, asynchronous, active low | sky130_fd_sc_hd__dfrtp_1 |
| enable_bank | 8 | clk | write_enable | sky130_fd_sc_hd__edfxtp_1 |
| status | 1 | clk | scan_enable selects scan_in | sky130_fd_sc_hd__sdfxtp_4 |

The clock gate (sky130_fd_sc_hd__dlclkp_2) and the scan flop are instantiated by name, because Yosys
infers neither. The sixteen bank flops are inferred, and dfflibmap maps the reset flops
($_DFF_PN0_) to dfrtp_1 and the enable flops ($_DFFE_PP_) to edfxtp_1 straight from the Liberty's
ff groups. The status logic is a 16-input AND with eight inverted inputs, so inv_1 and and2_1, the
only combinational cells we write, can build all of it.

## Flow

`kavth mapping` runs the same flow on both libraries of build/liberty, each on its own:

1. A genlib is written from the library's combinational cells, with each cell's function and area
   read from the Liberty.
2. Yosys runs synth/map.tcl: `synth -noabc`, `dfflibmap -liberty`, then `abc -genlib` with ABC's
   `map` command.
3. kavth.mapping checks the log, the JSON netlist and the Verilog netlist.
4. OpenSTA runs synth/sta_mapped.tcl on the Verilog netlist with the same library.

We do not hand ABC the Liberty, because abc -liberty refuses a library of fewer than three cell
classes, and ours has two. ABC's default `&nf` mapper also aborts on a library without a buffer,
which is why the script names `map`. ABC hangs when TMPDIR is a long path, so every Yosys and
OpenSTA run is given TMPDIR=/tmp.

## Checks

The mapping fails on any of these:

- a cell type left unmapped (any type beginning with $, such as $_DFF_PN0_ or $_AND_);
- a cell that the library does not hold, for example a kit cell such as sky130_fd_sc_hd__nand2_1;
- a count of sequential cells other than 8 dfrtp_1, 8 edfxtp_1, 1 sdfxtp_4 and 1 dlclkp_2;
- a Verilog netlist whose instances differ from the JSON netlist, or that holds an assign with logic;
- a flop or the clock gate whose pins are not on the RTL's nets (the dfrtp_1 that drives
  reset_bank[3] must take reset_data[3], reset_n and gated_clk);
- status logic that differs from the RTL at any of the 65536 values of the two banks, evaluated
  through the Liberty functions of the mapped cells;
- a Yosys line with "warning" or "error" that is not on the accounted list of kavth.mapping, and
  every such line from OpenSTA;
- a missing tool, a run past 300 s, or a figure of OpenSTA's that is missing or does not parse.

One Yosys line is accounted for. ABC's genlib reader warns that the library has no buffer, and the
design needs none.

OpenSTA times the bank with a 10 ns clock on clk, propagated through the clock gate, 1 ns of input
and output delay, 0.1 ns input edges and 5 fF on every output. The report gives the worst setup and
hold slack of each library and the arrival at the status flop's D. A test holds the arrival at
enable_bank[0] to edfxtp_1's CLK to Q table, interpolated bilinearly by the test itself at that
slew and load. Both
libraries leave out sdfxtp_4's SCE setup arc while it stands on signoff/pending, so the scan enable's
setup is not timed.

## Error histograms

`kavth report plots` draws three figures into reports/plots, each a few panels in one PNG file of
at most a few tens of kB:

| figure | panels | drawn from |
|---|---|---|
| fit_errors.png | the gate errors of each published fit, a model and definition a panel | build/fit/errors.csv |
| liberty_errors.png | delay and slew of each library against signoff's ngspice value | signoff's two report.json files (table_ps and ngspice_ps of the arcs items) |
| bridge_errors.png | the bridge's interpolated change less the direct change, delay and slew apart | build/bridge/gates.csv |

Every value is counted, and a value past the drawn limit widens the axis rather than being clipped.
Where signoff gives ngspice a range over side states, the table is compared with the slowest, as in
reports/cells.md. plots.json beside the figures names the run behind each input, and the reports
that link a figure (fit.md, cells.md and bridge.md) repeat it, because a report and its figure can
come from different runs.
