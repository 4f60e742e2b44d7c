"""Runs jobs in worker processes, one ngspice session and one run folder each."""

import multiprocessing
import os
import re
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

_session = None


class CoresError(ValueError):
    pass


def cores():
    """Worker processes: KAVTH_CORES when it is set, else the cores this process may run on."""
    value = os.environ.get("KAVTH_CORES")
    if not value:
        return len(os.sched_getaffinity(0))
    if not re.fullmatch(r"[0-9]+", value.strip()) or int(value) < 1:
        raise CoresError(f"KAVTH_CORES must be a whole number of workers, 1 or more, not {value!r}")
    return int(value)


def _worker(run_root, function, args):
    """One job on this process's session; a loaded circuit stays for the process's next job."""
    global _session
    startup = 0.0
    if _session is None:
        from kavth.spice.session import Session

        # what spawning and importing cost this worker before its first job
        startup = time.process_time()
        _session = Session(str(Path(run_root) / f"worker-{os.getpid()}"))
    _session.begin_job()
    cpu = time.process_time()
    result = function(_session, *args)
    stats = dict(_session.counters(), cpu_seconds=time.process_time() - cpu, startup_cpu_seconds=startup,
                 worker=os.getpid())
    return result, stats


def totals(stats):
    """Sums over jobs' stats: jobs, workers, library parses, analyses and CPU seconds."""
    keys = ("parses", "analyses", "parse_seconds", "solve_seconds", "cpu_seconds", "startup_cpu_seconds")
    found = {key: sum(item[key] for item in stats) for key in keys}
    found["jobs"] = len(stats)
    found["workers"] = len({item["worker"] for item in stats})
    return found


class Batch:
    """Jobs handed to a pool; results() waits for them and returns (result, stats) in job order."""

    def __init__(self, pool, run_root, jobs):
        self.futures = [pool.submit(_worker, run_root, function, args) for function, args in jobs]

    def results(self):
        index = {future: position for position, future in enumerate(self.futures)}
        found = [None] * len(self.futures)
        try:
            for future in as_completed(self.futures):
                found[index[future]] = future.result()
        except BaseException:
            for future in self.futures:
                future.cancel()
            raise
        return found


class Workers:
    """Long-lived workers for the jobs of one circuit, such as one cell at one scenario.

    Each worker loads the circuit on its first job and keeps it, so the circuit costs at most one
    library parse a worker however many rounds of jobs follow. Give one Workers one deck only: in
    one process ngspice parses each further library load more slowly than the last (4, 10, 17,
    then 32 s on this machine), so a worker must never move on to another circuit.
    """

    def __init__(self, run_root="build/run", workers=None, executor=None):
        self.run_root = str(Path(run_root).resolve())
        self.owned = None
        if executor is None:
            context = multiprocessing.get_context("spawn")
            self.owned = ProcessPoolExecutor(max_workers=workers or cores(), mp_context=context)
        self.pool = executor or self.owned

    def submit(self, jobs):
        return Batch(self.pool, self.run_root, jobs)

    def run(self, jobs):
        return self.submit(jobs).results()

    def close(self):
        if self.owned is not None:
            self.owned.shutdown(cancel_futures=True)
            self.owned = None

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def run_jobs(jobs, run_root="build/run", workers=None, executor=None):
    """jobs: list of (function, args), each with its own circuit. Returns (result, stats) in job order.

    stats holds the job's library parses, analyses, CPU seconds of parsing, of ngspice's
    solving and of the whole job, and the worker's process id. Every job gets a fresh process.
    `executor` may be any concurrent.futures executor with the same interface (a Dask
    distributed Client's get_executor(), for example).
    """
    if not jobs:
        return []
    run_root = str(Path(run_root).resolve())
    if executor is not None:
        return Batch(executor, run_root, jobs).results()
    context = multiprocessing.get_context("spawn")
    count = min(workers or cores(), len(jobs))
    with ProcessPoolExecutor(max_workers=count, mp_context=context, max_tasks_per_child=1) as pool:
        return Batch(pool, run_root, jobs).results()
