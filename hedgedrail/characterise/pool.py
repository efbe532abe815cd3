# ---------------------------------------------------------------------------
# hedgedrail/characterise/pool.py  --  process pool and run folders
# ---------------------------------------------------------------------------
import concurrent.futures
import os
import shutil
from pathlib import Path


def processes():
    """Cores this process may run on."""
    return len(os.sched_getaffinity(0))


def clean(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def run_pool(function, jobs, processes):
    """function(job) of every job, in job order, on a pool of processes; the first error stops the rest."""
    results = [None] * len(jobs)
    with concurrent.futures.ProcessPoolExecutor(max_workers=processes) as pool:
        futures = {pool.submit(function, job): index for index, job in enumerate(jobs)}
        try:
            for future in concurrent.futures.as_completed(futures):
                results[futures[future]] = future.result()
        except BaseException:
            for future in futures:
                future.cancel()
            raise
    return results
