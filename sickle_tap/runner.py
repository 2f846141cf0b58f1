# ------------------------------------------------------------------
# runner.py   batch ngspice runs through spicelib
# ------------------------------------------------------------------
import logging
import queue
import re
import shutil
import time
from pathlib import Path

from spicelib.sim.sim_runner import SimRunner
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import SickleError

TIMEOUT_S = 600
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set rndseed=1")

# signoff's start-up lines for its benches, with ngbehavior left unset
# as signoff/dac6.toml asks
BENCH_INIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10")

# A characterisation deck must solve at once. A bench deck that
# retries a code on its own (the dc bench) may pass through a failed
# op on the way, so only errors that void the run count there.
FAILED = re.compile(r"^\s*(error\b|fatal\b)|error:|simulation\(s\) aborted|iteration limit reached|timestep too small|"
                    r"no such command|is not a valid .* line|undefined parameter|unable to open|unknown subckt|"
                    r"could not find a valid modelname|too (few|many) parameters|no such vector|singular matrix|"
                    r"failed to converge|non-convergence", re.I | re.M)
BENCH_FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                          r"interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|"
                          r"^Undefined parameter|Unable to open input file")

# spicelib reports a missing raw file as an error, and a deck whose
# analyses all run in .control writes none. The runner judges each run
# by its log and its own output files instead.
logging.getLogger("spicelib").setLevel(logging.CRITICAL)


class Ngspice(NGspiceSimulator):
    """ngspice as spicelib runs it, found on PATH and without spicelib's compatibility switch.

    spicelib takes /usr/local/bin/ngspice ahead of PATH, and puts
    -D ngbehavior=kiltpsa on every command line, which would override
    the run folder's .spiceinit (hsa for the characterisation decks,
    none for the benches).
    """
    spice_exe = ["ngspice"]
    _compatibility_mode = None


class RunFailed(SickleError):
    """An ngspice run that did not finish, reported an error or left an output unwritten."""


class Runner:
    """Runs decks in batch ngspice, one worker folder each, at most `workers` at once.

    Each worker owns one folder and one spicelib SimRunner that runs
    one ngspice at a time in it, so a run's files never mix with
    another's. init is written into each folder as its .spiceinit; with
    init=None none is written, so ngspice reads the one that the
    environment names (signoff's, in a bench's run folder).
    """

    def __init__(self, folder, workers=1, init=SPICEINIT, timeout=TIMEOUT_S, failed=FAILED):
        if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
            raise SickleError(f"workers must be a whole number of 1 or more, not {workers!r}")
        if shutil.which("ngspice") is None:
            raise SickleError("ngspice is not on PATH")
        folder = Path(folder)
        self.timeout = timeout
        self.failed = failed
        paths = [folder] if workers == 1 else [folder / f"worker{index + 1}" for index in range(workers)]
        self.free = queue.Queue()
        for path in paths:
            path = Path(path).resolve()
            path.mkdir(parents=True, exist_ok=True)
            # ngspice reads the .spiceinit of its working folder ahead of
            # SPICE_USERINIT_DIR's and HOME's.
            if init is not None:
                (path / ".spiceinit").write_text("\n".join(init) + "\n")
            self.free.put(SimRunner(simulator=Ngspice, parallel_sims=1, timeout=timeout, output_folder=path, cwd=path))
        self.workers = len(paths)

    def run(self, deck, name, outputs=()):
        """Runs one deck in a free worker folder and returns the folder and the log's text.

        The run is refused (RunFailed) when ngspice times out, exits
        non-zero, writes an error line, or leaves an output file unwritten.
        """
        simulator = self.free.get()
        try:
            return self._run(simulator, deck, name, outputs)
        finally:
            self.free.put(simulator)

    def _run(self, simulator, deck, name, outputs):
        folder = simulator.output_folder
        for output in outputs:
            (folder / output).unlink(missing_ok=True)
        for suffix in (".log", ".fail", ".exe.log", ".raw"):
            (folder / f"{name}{suffix}").unlink(missing_ok=True)

        # The deck is written beside the run folder's copy, because
        # spicelib copies the netlist it is given into its output folder.
        source = folder / f"{name}.deck"
        source.write_text(deck)
        start = time.monotonic()
        task = simulator.run(source, run_filename=f"{name}.sp", timeout=self.timeout, exe_log=True)
        if task is None:
            raise RunFailed(f"spicelib found no free slot for {name} in {folder}")
        task.join()
        seconds = time.monotonic() - start
        log = next((path for path in (folder / f"{name}.log", folder / f"{name}.fail") if path.is_file()), None)
        text = log.read_text(errors="replace") if log else ""
        console = folder / f"{name}.exe.log"
        if console.is_file():
            text += console.read_text(errors="replace")
        where = log or folder
        if task.exception_text and "Timeout" in task.exception_text:
            raise RunFailed(f"ngspice did not finish {name} within {self.timeout:g} s; see {where}")
        found = [line.strip() for line in text.split("\n") if self.failed.search(line)]
        if task.retcode != 0 or found:
            reason = "; ".join(found[:3]) or task.exception_text or f"exit code {task.retcode}"
            raise RunFailed(f"ngspice failed on {name}: {reason}; see {where}")
        for output in outputs:
            if not (folder / output).is_file():
                raise RunFailed(f"ngspice wrote no {output} for {name}; see {where}")
        return Run(folder, text, seconds)


class Run:
    """The folder, log text and wall time of a finished run."""

    def __init__(self, folder, log, seconds):
        self.folder, self.log, self.seconds = folder, log, seconds
