"""ngspice runs: deck templates, run folders, the result cache and the worker pool."""

import hashlib
import math
import os
import re
import shutil
import subprocess
from functools import lru_cache
from importlib import resources
from pathlib import Path
from string import Template

from joblib import Parallel, delayed, parallel_config
from spicelib.simulators.ngspice_simulator import NGspiceSimulator
from tqdm import tqdm

DONE_MARK = "lirac_done"
LOG_NAME = "deck.log"
DECK_NAME = "deck.sp"

NUMBER = _NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?(?:nan|inf)"
_VALUE_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)(.*)$")
_ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\bfailed!?\s*$|^\s*\S+ +: *no such|singular matrix|timestep too small|"
                         r"simulation\(s\) aborted", re.I)
_MISSED_MEASURE = re.compile(r"^\s*Error: measure\s+(\w+)\s|^\s*meas\s+\w+\s+(\w+)\s.*\bfailed!?\s*$")


class SpiceError(Exception):
    pass


def template(name):
    return Template(resources.files("lirac.decks").joinpath(f"{name}.sp").read_text())


def render(name, **fields):
    return template(name).substitute(**fields)


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        raise SpiceError(f"{name} is not on PATH")
    return path


@lru_cache(maxsize=1)
def ngspice_version():
    require_tool("ngspice")
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=False)
    lines = [line for line in result.stdout.splitlines() if "ngspice" in line.lower()]
    if result.returncode != 0 or not lines:
        raise SpiceError("ngspice --version gave no version")
    return lines[0].strip()


def _expand(text, environment):
    return re.sub(r"\$(\w+)|\$\{(\w+)\}", lambda m: environment.get(m.group(1) or m.group(2), m.group(0)), text)


def spiceinit_files(spiceinit, environment):
    """Search path and OSDI files that the kit's .spiceinit names."""
    search, osdi = [], []
    for line in Path(spiceinit).read_text().splitlines():
        line = _expand(line.strip(), environment)
        if line.startswith("*") or not line:
            continue
        if line.startswith("setcs sourcepath"):
            inside = line[line.index("(") + 1:line.rindex(")")]
            search += [Path(word) for word in inside.split() if not word.startswith("$")]
        elif line.startswith("osdi"):
            osdi.append(Path(line.split(None, 1)[1].strip("'\"")))
    return search, osdi


def loaded_files(deck_text, search=(), root="build/spice"):
    """Every file a deck loads through .lib and .include, found where ngspice finds it."""
    # The run folder is named by the key, so it stands in here under a name that is never made and
    # nothing is read from inside it.
    run_folder = Path(root).resolve() / "(key)"
    seen = []

    def visit(text, folder):
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].lower() not in (".lib", ".include", ".inc"):
                continue
            if len(words) < 2 or (words[0].lower() == ".lib" and len(words) == 2 and not _looks_like_file(words[1])):
                continue
            name = words[1].strip("'\"")
            where, path = _resolve(name, folder, search, run_folder)
            if path in seen:
                continue
            seen.append(path)
            visit(path.read_text(errors="replace"), where.parent)

    visit(deck_text, Path("."))
    return seen


def _looks_like_file(word):
    return "/" in word or "." in word


def _resolve(name, folder, search, run_folder):
    """The name as ngspice would open it (relative to the run folder) and the file it reaches."""
    candidate = Path(name)
    if candidate.is_absolute():
        if not candidate.is_file():
            raise SpiceError(f"deck loads {name}, which does not exist")
        return candidate, candidate

    # ngspice 45 tries the run folder and the sourcepath before the folder of the including file,
    # and takes that folder along the sourcepath too while it is relative.
    tries = [candidate, *(Path(base) / name for base in search), folder / name]
    if not folder.is_absolute():
        tries += [Path(base) / folder / name for base in search]
    for where in tries:
        path = Path(os.path.normpath(run_folder / where))
        if run_folder not in path.parents and path.is_file():
            return where, path.resolve()
    raise SpiceError(f"deck loads {name}, which is found neither from the run folder nor on the search path")


def cache_key(deck_text, kit, root="build/spice"):
    environment = {**os.environ, **kit.environment()}
    search, osdi = spiceinit_files(kit.spiceinit, environment)
    digest = hashlib.sha256()
    digest.update(deck_text.encode())
    for path in loaded_files(deck_text, search, root):
        digest.update(str(path).encode())
        digest.update(path.read_bytes())
    digest.update(kit.spiceinit.read_bytes())
    for path in osdi:
        if not path.is_file():
            raise SpiceError(f".spiceinit names {path}, which does not exist")
        digest.update(path.read_bytes())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


def parse_log(text, folder="log", missed=None, done=DONE_MARK):
    """Values printed as 'name = number'; an error, a failed measure or a non-finite value raises.

    Where missed is a list, a failed measure is added to it by name instead of raising, so that
    the caller can tell a window too short for its edges from a failed run. A text that lacks done
    raises; done=None reads a part of a log.
    """
    values = {}
    for line in text.splitlines():
        measure = _MISSED_MEASURE.match(line)
        if measure and missed is not None:
            name = measure.group(1) or measure.group(2)
            if name not in missed:
                missed.append(name)
            continue
        if _ERROR_LINE.search(line):
            raise SpiceError(f"{folder}: ngspice says: {line.strip()}")
        match = _VALUE_LINE.match(line.strip())
        if not match:
            continue
        name, number = match.group(1), match.group(2)
        if not re.fullmatch(_NUMBER, number):
            raise SpiceError(f"{folder}: cannot read the value of {name}: {line.strip()}")
        value = float(number)
        if not math.isfinite(value):
            raise SpiceError(f"{folder}: {name} is not a finite number: {line.strip()}")
        values[name] = value
    if done is not None and done not in text:
        raise SpiceError(f"{folder}: the log ends before {done}")
    return values


class Run:
    """One deck in its own folder under build/spice/<key>/."""

    def __init__(self, deck_text, kit, root="build/spice", expect=()):
        self.deck_text = deck_text
        self.kit = kit
        self.key = cache_key(deck_text, kit, root)
        # absolute, because pool workers keep the folder they started in
        self.folder = Path(root).resolve() / self.key
        self.expect = tuple(expect)

    @property
    def log(self):
        return self.folder / LOG_NAME

    def cached(self):
        return self.log.is_file() and DONE_MARK in self.log.read_text(errors="replace")

    def text(self, keep_waveforms=False):
        """The run's log, simulated first unless the cache holds it."""
        if not self.cached():
            self._simulate(keep_waveforms)
        return self.log.read_text(errors="replace")

    def execute(self, keep_waveforms=False, missed=None):
        """The run's values; a failed measure raises, or goes into missed when that is a list."""
        values = parse_log(self.text(keep_waveforms), self.folder, missed)
        missing = [name for name in self.expect if name not in values and name not in (missed or ())]
        if missing:
            raise SpiceError(f"{self.folder}: no value for {', '.join(missing[:5])}")
        return values

    def _simulate(self, keep_waveforms):
        require_tool("ngspice")
        self.folder.mkdir(parents=True, exist_ok=True)
        if self.log.exists():
            self.log.unlink()
        shutil.copyfile(self.kit.spiceinit, self.folder / ".spiceinit")
        deck = self.folder / DECK_NAME
        deck.write_text(self.deck_text)

        # The default ngbehavior=kiltpsa reads '.lib file section' as an include.
        NGspiceSimulator.set_compatibility_mode(None)
        os.environ.update(self.kit.environment())
        os.environ["OMP_NUM_THREADS"] = "1"
        code = NGspiceSimulator.run(DECK_NAME, cwd=self.folder, stdout=subprocess.DEVNULL,
                                    stderr=subprocess.STDOUT)
        if not keep_waveforms:
            for raw in self.folder.glob("*.raw"):
                raw.unlink()
        if code != 0:
            raise SpiceError(f"{self.folder}: ngspice exited with {code}")
        if not self.log.is_file():
            raise SpiceError(f"{self.folder}: ngspice wrote no log")


def _execute(run, keep_waveforms, with_missed):
    if not with_missed:
        return run.execute(keep_waveforms)
    missed = []
    values = run.execute(keep_waveforms, missed)
    return values, missed


def _simulate(run, keep_waveforms):
    run.text(keep_waveforms)


def run_all(runs, jobs=2, keep_waveforms=False, label="ngspice", with_missed=False):
    """Results of every run, in order; the first failure stops the build.

    With with_missed, each result is (values, names of failed measures) and a failed measure
    does not raise.
    """
    return _pool(_execute, runs, jobs, label, keep_waveforms, with_missed)


def simulate_all(runs, jobs=2, keep_waveforms=False, label="ngspice"):
    """Simulate every run that the cache does not hold, and leave the reading of its log to the caller."""
    _pool(_simulate, runs, jobs, label, keep_waveforms)


# How long a dask.distributed client tries to reach its scheduler before the run stops. It decides
# only whether the run starts, never a result.
CONNECT_SECONDS = 10
_scheduler = {}


def use_scheduler(address):
    """Send the runs of every later pool through joblib's Dask backend to the dask.distributed
    scheduler at address, in place of the local pool.

    The run folders must lie under a path that every worker reads and writes, as each worker runs
    ngspice in the run's own folder; the runs, their cache keys and what is read from their logs are
    the local pool's. Each worker should have one thread, so that one ngspice runs on each core.
    """
    from distributed import Client

    try:
        client = Client(address, timeout=CONNECT_SECONDS, set_as_default=False)
    except (OSError, TimeoutError) as error:
        raise SpiceError(f"no dask.distributed scheduler answers at {address}: {error}") from None
    _scheduler.clear()
    _scheduler.update(address=address, client=client)
    return client


def stop_scheduler():
    """Back to the local pool, closing the client of use_scheduler."""
    client = _scheduler.pop("client", None)
    _scheduler.clear()
    if client is not None:
        client.close()


def _pool(task, runs, jobs, label, *arguments):
    runs = list(runs)
    if not runs:
        return []
    fresh = sum(not run.cached() for run in runs)
    # no bar where the output is not a terminal, as in CI logs
    progress = tqdm(total=len(runs), desc=f"{label} ({fresh} to simulate)", unit="run", leave=False, disable=None)
    results = []
    if _scheduler:
        with parallel_config(backend="dask", client=_scheduler["client"]):
            pool = Parallel(n_jobs=-1, return_as="generator")
            results = _gather(pool, task, runs, arguments, progress)
    else:
        results = _gather(Parallel(n_jobs=jobs, return_as="generator"), task, runs, arguments, progress)
    progress.close()
    return results


def _gather(pool, task, runs, arguments, progress):
    results = []
    for result in pool(delayed(task)(run, *arguments) for run in runs):
        results.append(result)
        progress.update()
    return results
