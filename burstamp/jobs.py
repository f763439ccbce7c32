import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from burstamp import measure

OSDI = Path("build/model/burstamp.osdi")
SOURCE = Path("model/burstamp.va")
PARALLEL = 2
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
FAILURE_SIGNS = ("simulation(s) aborted", "Timestep too small", "error:", "no such vector")


class JobError(Exception):
    pass


@dataclass
class Job:
    name: str
    deck: object
    records: tuple
    stop: float
    needs: tuple = ()
    finish: object = None
    cpu_s: float = 0.0


class Runner:
    """Runs ngspice decks in a folder, at most PARALLEL at once, each after the jobs it needs."""

    def __init__(self, folder):
        self.folder = Path(folder)
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        self.done = {}

    def start(self, job):
        lines = job.deck()
        deck = self.folder / f"{job.name}.sp"
        deck.write_text("\n".join(lines) + "\n")
        for record in job.records:
            (self.folder / record).unlink(missing_ok=True)
        log = open(self.folder / f"{job.name}.log", "w")
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=self.folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        log.close()
        return process

    def check(self, job, status):
        log = (self.folder / f"{job.name}.log").read_text(errors="replace")
        if status != 0:
            raise JobError(f"ngspice stopped with status {status} on {job.name}; see {job.name}.log")
        for sign in FAILURE_SIGNS:
            if sign.lower() in log.lower():
                raise JobError(f"{job.name}: ngspice reports '{sign}'; see {job.name}.log")
        records = {}
        for name in job.records:
            record = measure.read_raw(self.folder / name)
            if record.time[-1] < job.stop - 1e-12:
                raise JobError(f"{name} ends at {1e9 * record.time[-1]:.3f} ns, short of "
                               f"{1e9 * job.stop:.3f} ns")
            records[name] = record
        return records

    def run(self, jobs):
        waiting = list(jobs)
        running = {}
        try:
            while waiting or running:
                for job in list(waiting):
                    if len(running) >= PARALLEL:
                        break
                    if all(need in self.done for need in job.needs):
                        waiting.remove(job)
                        process = self.start(job)
                        running[process.pid] = (job, process)
                if not running:
                    raise JobError("jobs wait on each other: " + ", ".join(job.name for job in waiting))
                # wait4 gives each run's own CPU time, which Popen.wait does not
                pid, status, usage = os.wait4(-1, 0)
                if pid not in running:
                    continue
                job, process = running.pop(pid)
                process.returncode = os.waitstatus_to_exitcode(status)
                job.cpu_s = usage.ru_utime + usage.ru_stime
                records = self.check(job, process.returncode)
                self.done[job.name] = job.finish(records) if job.finish else records
        finally:
            for job, process in running.values():
                process.kill()
                process.wait()
        return self.done


# deck lines

def pwl_lines(name, plus, minus, times, values, repeat):
    points = " ".join(f"{1e12 * moment:.4f}p {level:.6f}" for moment, level in zip(times, values))
    text = f"{name} {plus} {minus} pwl({points})" + (" r=0" if repeat else "")
    words = text.split(" ")
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) > 100:
            lines.append(line)
            line = "+"
        line += " " + word if line else word
    return lines + [line]


# compiled model

def polynomial(coefficients, supply, reference):
    """Value at `supply` of coefficients (lowest order first) in powers of supply - reference."""
    offset = np.asarray(supply, dtype=float) - reference
    return sum(value * offset ** power for power, value in enumerate(coefficients))


def model_lines(title, osdi, parameters, sources, stop, record, vectors):
    """A deck of the compiled model alone, driven by `sources` (lines that set EN and VDDPA)."""
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return [title, ".control", f"pre_osdi {osdi}", ".endc", *sources,
            "nmodel EN VDDPA RFOUT 0 burstamp_fit",
            f".model burstamp_fit burstamp {values}",
            "* gear, because trapezoidal steps ring on the stiff time stamps of the model and stall",
            ".options method=gear",
            f".tran 1n {1e9 * stop:.3f}n",
            ".control", "run", f"write {record} {' '.join(vectors)}", ".endc", ".end"]
