import multiprocessing
import os
import sys
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait


def available():
    """The number of CPUs that this process may run on, which taskset and a cpuset narrow."""
    return len(os.sched_getaffinity(0))


def _progress(what, before, done, total):
    step = max(total // 10, 1)
    if done // step > before // step or done == total:
        label, noun = what
        print(f"{label}: {done} of {total} {noun} done", file=sys.stderr, flush=True)


def run_all(function, jobs, workers, what):
    """function(job) for every job, in processes of their own, workers at a time; the results come
    back in the order of jobs, and progress is printed as what = (label, noun). The first failure in that order among those that end together is
    raised, and the jobs still waiting are cancelled."""
    jobs = list(jobs)
    order = {id(job): position for position, job in enumerate(jobs)}
    results = {}
    # spawned workers hold no copy of the caller's threads or open files
    context = multiprocessing.get_context("spawn")
    with ProcessPoolExecutor(max_workers=workers, mp_context=context) as pool:
        futures = {pool.submit(function, job): job for job in jobs}
        pending = set(futures)
        try:
            while pending:
                done, pending = wait(pending, return_when=FIRST_COMPLETED)
                failed = sorted((future for future in done if future.exception()),
                                key=lambda future: order[id(futures[future])])
                if failed:
                    raise failed[0].exception()
                before = len(results)
                for future in done:
                    results[order[id(futures[future])]] = future.result()
                _progress(what, before, len(results), len(jobs))
        except BaseException:
            for future in pending:
                future.cancel()
            raise
    return [results[position] for position in range(len(jobs))]
