# Simulation layer

kavth/spice holds everything that touches ngspice. libngspice is driven through ctypes in
session.py, and every stage hands its work to pool.py as jobs. A job is one circuit. The worker
renders the deck, loads it once (one parse of the model library) and then runs every analysis of the
job inside that circuit by `alter` and `option`. ngspice runs on one thread in every worker, and by
default the pool starts one worker for each core the process may run on. libngspice is not
reentrant, so parallel work is parallel processes.

A cell's circuit is the deck template kavth/spice/decks/cell_bench.sp with the cell, its supplies, a
PWL source per input and a load per output. Each cell gets its own long-lived worker processes, and
each worker runs its share of the cell's transients and searches in the one circuit it loaded. The
cells run side by side on shares of the cores, so a build of three cells on 8 cores parses the
library 8 times. A worker never moves on to another circuit, because ngspice parses every further
library load in one process more slowly than the last. A `reset` is refused, since it reloads the
circuit and drops every alter.

## Cache

Each analysis is cached under build/cache. The key holds the rendered deck (which carries the
netlist's own hash), the circuit's state when the analysis ran (the last command sent to each
source, load and option since the deck was loaded), the ngspice version, the model library's hash
and the source of every kavth module the measurement reaches. Every entry carries the SHA-256 of its
content, and an entry that does not parse or does not match is named on the console, moved to
build/cache/quarantine and simulated again. An entry is written to a temporary file and renamed, so
an interrupted run leaves no half entry. Failed runs are never cached, and a run that ngspice
reports as failed raises an error that names the deck and quotes ngspice's message.
