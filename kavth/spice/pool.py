"""Runs jobs in worker processes, one ngspice session and one run folder each."""

import multiprocessing
import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from kavth.spice import kit
from kavth.spice.session import Session


def cores():
    value = os.environ.get("KAVTH_CORES")
    if value:
        return max(1, int(value))
    return len(os.sched_getaffinity(0))


def _worker(run_root, function, args):
    # a fresh process per job: libngspice keeps global state, and a failed run can leave it unusable
    folder = Path(run_root) / f"worker-{os.getpid()}"
    session = Session(str(folder))
    result = function(session, *args)
    return result, session.parses


def run_jobs(jobs, run_root="build/run", workers=None, executor=None):
    """jobs: list of (function, args). Returns a list of (result, library parses) in job order.

    `executor` may be any concurrent.futures executor with the same interface (a Dask
    distributed Client's get_executor(), for example); the default is a local process pool.
    """
    run_root = str(Path(run_root).resolve())
    if not jobs:
        return []
    kit.library_hash()
    if executor is None:
        count = min(workers or cores(), len(jobs))
        context = multiprocessing.get_context("spawn")
        owned = ProcessPoolExecutor(max_workers=count, mp_context=context, max_tasks_per_child=1)
    else:
        owned = None
    pool = executor or owned
    try:
        futures = {pool.submit(_worker, run_root, function, args): index
                   for index, (function, args) in enumerate(jobs)}
        results = [None] * len(jobs)
        for future in as_completed(futures):
            results[futures[future]] = future.result()
        return results
    finally:
        if owned is not None:
            owned.shutdown(cancel_futures=True)
