import pytest

from burstamp import jobs
from burstamp.jobs import Job, JobError, Runner


def rc_deck(stop_ns, record):
    return lambda: ["rc charge", "vin in 0 pwl(0 0 1n 1)", "r1 in out 1k", "c1 out 0 1p",
                    f".tran 10p {stop_ns}n", ".control", "run", f"write {record} v(out)", ".endc", ".end"]


def test_runner_runs_a_job_after_the_one_it_needs(tmp_path):
    order = []

    def finish(name):
        def read(records):
            order.append(name)
            return float(records[f"{name}.raw"]["v(out)"][-1])
        return read

    done = Runner(tmp_path).run([Job("second", rc_deck(10, "second.raw"), ("second.raw",), 10e-9, ("first",),
                                     finish("second")),
                                 Job("first", rc_deck(10, "first.raw"), ("first.raw",), 10e-9,
                                     finish=finish("first"))])
    assert order == ["first", "second"]
    assert done["first"] == pytest.approx(1.0, abs=1e-3)
    assert "num_threads=1" in (tmp_path / ".spiceinit").read_text()


def test_runner_refuses_a_record_short_of_its_stop(tmp_path):
    with pytest.raises(JobError, match="short of"):
        Runner(tmp_path).run([Job("short", rc_deck(5, "short.raw"), ("short.raw",), 10e-9)])


def test_runner_refuses_a_deck_that_ngspice_rejects(tmp_path):
    broken = lambda: ["broken", "r1 in out", ".tran 10p 1n", ".end"]
    with pytest.raises(JobError):
        Runner(tmp_path).run([Job("broken", broken, ("broken.raw",), 1e-9)])


def test_runner_refuses_jobs_that_wait_on_each_other(tmp_path):
    with pytest.raises(JobError, match="wait on each other"):
        Runner(tmp_path).run([Job("a", rc_deck(1, "a.raw"), ("a.raw",), 1e-9, ("b",)),
                              Job("b", rc_deck(1, "b.raw"), ("b.raw",), 1e-9, ("a",))])


def test_model_deck_carries_every_parameter():
    lines = jobs.model_lines("title", "/build/burstamp.osdi", {"amp0": 1.5, "tau_run": 1e-9}, ["vvddpa VDDPA 0 1.8"],
                             277.625e-9, "model.raw", ("v(rfout)",))
    assert lines[0] == "title"
    assert ".model burstamp_fit burstamp amp0=1.5 tau_run=1e-09" in lines
    assert ".tran 1n 277.625n" in lines
    assert "write model.raw v(rfout)" in lines
