import logging
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from kadlocksizer.errors import ToolError

# A hung run fails; it is never a pass.
TIMEOUT_SECONDS = 900
SPICEINIT = "set num_threads=1\nset rndseed=1\n"
ERROR_LINE = re.compile(r"^(error|.*\berror\b:|.*fatal|.*singular matrix|.*timestep too small)", re.I)

logging.getLogger("spicelib").setLevel(logging.ERROR)


class SimulationError(ToolError):
    pass


@dataclass
class Job:
    name: str
    folder: Path
    deck: str


@dataclass
class Result:
    name: str
    folder: Path
    log: str
    vectors: dict

    def vector(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise SimulationError(f"{self.folder}: the run wrote no vector '{name}'")
        return self.vectors[key]

    def measure(self, name):
        match = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)", self.log, re.M | re.I)
        if not match:
            raise SimulationError(f"{self.folder}: the log has no measure '{name}'")
        try:
            return float(match.group(1))
        except ValueError as error:
            raise SimulationError(f"{self.folder}: measure '{name}' failed ({match.group(1)})") from error


def read_raw(path):
    try:
        raw = RawRead(str(path), verbose=False)
    except Exception as error:
        raise SimulationError(f"{path}: the waveform file cannot be read ({error})") from error
    vectors = {}
    names = raw.get_trace_names()
    if not names:
        raise SimulationError(f"{path}: the waveform file cannot be read (it names no vector)")
    for trace in names:
        values = np.asarray(raw.get_wave(trace, 0))
        if values.size == 0:
            raise SimulationError(f"{path}: vector '{trace}' is empty")
        # An AC run stores its frequency axis as complex numbers.
        vectors[trace.lower()] = np.real(values) if trace.lower() == "frequency" else values
    return vectors


def run(job, timeout=TIMEOUT_SECONDS):
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(job.folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{job.name}.sp"
    deck.write_text(job.deck)
    try:
        status = NGspiceSimulator.run(deck.name, timeout=timeout, cwd=folder, exe_log=True)
    except Exception as error:
        raise SimulationError(f"{deck}: ngspice did not finish ({type(error).__name__}: {error})") from error
    log_path = folder / f"{job.name}.log"
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if status != 0:
        raise SimulationError(f"{deck}: ngspice exited with {status}; see {log_path}")
    if not log:
        raise SimulationError(f"{deck}: ngspice wrote no log")
    for line in log.splitlines():
        if ERROR_LINE.match(line.strip()):
            raise SimulationError(f"{deck}: {line.strip()}")
    raw = folder / f"{job.name}.raw"
    vectors = read_raw(raw) if raw.is_file() and raw.stat().st_size else {}
    return Result(job.name, folder, log, vectors)


def run_all(jobs, workers):
    if workers < 1:
        raise ToolError(f"the worker count must be at least 1, not {workers}")
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return {job.name: result for job, result in zip(jobs, pool.map(run, jobs))}
