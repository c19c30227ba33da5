import os
import subprocess
import sys

import pytest

from parma import workers
from parma.sim import ROOT


def double(job):
    if job < 0:
        raise ValueError(f"job {job} fails")
    return 2 * job


def test_results_in_the_order_of_the_jobs(capsys):
    assert workers.run_all(double, [3, 1, 2, 5], 2, ("test", "jobs")) == [6, 2, 4, 10]
    assert "test: 4 of 4 jobs done" in capsys.readouterr().err


def test_a_failure_is_raised():
    with pytest.raises(ValueError, match="job -1 fails"):
        workers.run_all(double, [1, -1, 2], 1, ("test", "jobs"))


# the count is taken in a child process, so that the affinity of the test run stays as it was
COUNT = """
import os, sys
os.sched_setaffinity(0, {cpus})
from parma import montecarlo, workers
seen = []
def record(function, jobs, count, what):
    seen.append(count)
    raise SystemExit(0)
montecarlo.workers_module.run_all = record
try:
    montecarlo.run(netlist="cells/sense_amp.spice", samples=2, runs=sys.argv[1])
finally:
    print(workers.available(), seen[0] if seen else "none")
"""


@pytest.mark.parametrize("size", [1, 2])
def test_the_default_count_is_the_cpus_that_the_process_may_run_on(size, tmp_path):
    granted = sorted(os.sched_getaffinity(0))
    if len(granted) < size:
        pytest.fail(f"the test needs {size} CPUs and this process may run on {len(granted)}")
    cpus = set(granted[:size])
    output = subprocess.run([sys.executable, "-c", COUNT.format(cpus=cpus), str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    assert output == [str(size), str(size)]
