import pytest

from parma import workers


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
