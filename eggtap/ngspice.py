"""ngspice runs for the benches"""

import concurrent.futures
import contextlib
import contextvars
import fcntl
import os
import re
import subprocess
import tempfile
import threading
import time
from pathlib import Path

CELLS = Path(__file__).resolve().parents[1] / "spice"
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\nset norefvalue\n"
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
BENCH_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__dfxtp_2"]
# ngspice carries on past a line it drops, such as an instance line it cannot read or
# an initial condition or nodeset on a node that a netlist has renamed, so every line
# it ignores, every IC or nodeset warning and every control command it lacks fails the run
FATAL = re.compile(
    r"^(error|.*\berror:|.*timestep too small|.*simulation\(s\) aborted|.*singular matrix"
    r"|.*could not find|.*unknown subckt|.*no such vector|.*measure.*failed"
    r"|.*\bignored\b|.*\bnon-exist[ae]nt node|.*\bwarning\b.*\b(ic|nodeset)\b"
    r"|.*no such command|.*is not available or has zero length).*$",
    re.IGNORECASE | re.MULTILINE,
)


# Every deck runs at this niceness above the bench's own, apart from the decks of a
# chain that sets a bench's wall time, run in foreground(): signoff runs eight benches
# at once and each runs decks side by side, so a single long deck shared a core with
# the rest (the note on the loop bench beside the other benches).
BACKGROUND_NICENESS = 10
_NICENESS = contextvars.ContextVar("ngspice_niceness", default=BACKGROUND_NICENESS)


@contextlib.contextmanager
def foreground():
    """Run the decks started in this block, and in the side-by-side jobs that it starts, at the bench's own priority."""
    token = _NICENESS.set(0)
    try:
        yield
    finally:
        _NICENESS.reset(token)


def niceness():
    """The niceness above the bench's own at which a deck started here runs."""
    return _NICENESS.get()


# At most this many decks run at once on the machine, over every bench and planted fault of
# a run: with each bench's decks side by side, 96 decks at once ran the 24 GB out of memory
# in a CI run of commit 13ec098, whose kernel then killed one. A deck of the foreground
# waits on a free slot at shorter intervals, so it is usually the next to take one.
DECK_SLOTS = 20
SLOT_FOLDER = Path(tempfile.gettempdir()) / "eggtap-ngspice-slots"
SLOT_WAIT_S = {True: 0.2, False: 1.0}


@contextlib.contextmanager
def deck_slot():
    """Hold one of DECK_SLOTS lock files for the length of the block, waiting for one to be free."""
    SLOT_FOLDER.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(DECK_SLOTS):
            handle = open(SLOT_FOLDER / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_WAIT_S[niceness() == 0])


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


class Corner:
    """The corner that signoff hands a command bench, read from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.seed = environ.get("SIGNOFF_SEED", "")
        pdk = environ.get("PDK_ROOT", "")
        self.standard_cells = Path(pdk) / STANDARD_CELLS
        for path in (self.header, self.netlist, self.standard_cells):
            if not path.is_file():
                raise SimulationError(f"missing {path}")
        self.netlist = with_missing_cells(self.netlist, self.folder)

    def kit_cells(self, names):
        """Write the kit's standard cells that a bench adds, apart from those already in the netlist."""
        present = set(re.findall(r"^\.subckt\s+(\S+)", self.netlist.read_text(), re.IGNORECASE | re.MULTILINE))
        wanted = set(names) - present
        found = {}
        for block in re.findall(r"^\.subckt\s.*?^\.ends.*?$", self.standard_cells.read_text(),
                                re.IGNORECASE | re.MULTILINE | re.DOTALL):
            name = block.split()[1]
            if name in wanted:
                found[name] = block
        missing = wanted - set(found)
        if missing:
            raise SimulationError("kit cells not found: " + ", ".join(sorted(missing)))
        path = self.folder / "kit_cells.spice"
        write_whole(path, "* kit cells copied from " + str(self.standard_cells) + "\n"
                    + "\n".join(found[name] for name in sorted(found)) + "\n")
        return path

    def includes(self, top=None):
        """Model, cell and top-level includes for a deck at this corner."""
        lines = [f".include {self.header}", f".include {self.netlist}",
                 f".include {self.kit_cells(BENCH_CELLS)}"]
        if top is not None:
            lines.append(f".include {Path(top).resolve()}")
        return "\n".join(lines)


def with_missing_cells(netlist, folder, cells=CELLS):
    """The netlist, or a copy in folder with the project's cells that it lacks, from spice/.

    A configuration that signs off one drawn cell hands its benches that cell alone.
    """
    text = Path(netlist).read_text()
    present = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}
    added = [path for path in sorted(Path(cells).glob("*.spice"))
             if path.stem != "eggtap" and path.stem.lower() not in present]
    if not added:
        return Path(netlist)
    print("bench: cells taken from spice/, which the configuration's netlist lacks: "
          + ", ".join(path.stem for path in added), flush=True)
    combined = Path(folder) / "netlist_with_cells.spice"
    write_whole(combined, text + "\n" + "".join(f"* {path.name}\n{path.read_text()}\n" for path in added))
    return combined


def run(deck, folder, name):
    """Write one deck into folder, run it in batch mode and return its log and CPU seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    return run_file(folder / f"{name}.sp", folder)


def run_file(deck, folder):
    """Run a deck file from folder in batch mode; fail on any error.

    The CPU is read from this ngspice process alone, so runs made side by side
    from threads of one bench are each counted once.
    """
    deck = Path(deck).resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    log_path = folder / f"{deck.stem}.log"
    with deck_slot(), open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if niceness():
            try:
                os.setpriority(os.PRIO_PROCESS, process.pid, os.getpriority(os.PRIO_PROCESS, 0) + niceness())
            except ProcessLookupError:
                pass  # the deck has ended already
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with open(folder / "cpu.tsv", "a") as record:
        record.write(f"{deck.stem}\t{cpu:.1f}\n")
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{deck.stem}: ngspice exited {process.returncode}; see {log_path}")
    fatal = screen(text)
    if fatal:
        raise SimulationError(f"{deck.stem}: " + "; ".join(f"'{line}'" for line in fatal[:3])
                              + (f" and {len(fatal) - 3} more" if len(fatal) > 3 else "") + f" in {log_path}")
    return text, cpu


def screen(text):
    """Every line of an ngspice log that fails the run."""
    return [found.group(0).strip() for found in FATAL.finditer(text)]


def write_spiceinit(folder):
    """The one-thread .spiceinit beside the decks."""
    write_whole(Path(folder) / ".spiceinit", SPICEINIT)


def write_whole(path, text):
    """Write a file that decks running side by side include, replaced whole so that none reads it half written."""
    path = Path(path)
    if path.exists() and path.read_text() == text:
        return
    scratch = path.with_name(f"{path.name}.{os.getpid()}.{threading.get_ident()}")
    scratch.write_text(text)
    os.replace(scratch, path)


def side_by_side(*jobs, at_once=True):
    """Call each job in its own thread and return their results in order; the first failure is raised.

    Each job runs its ngspice decks one after another, so a bench uses one core a job,
    and at the caller's priority (foreground).
    Without at_once the jobs run one after another in the caller's thread.
    """
    if not at_once:
        return [job() for job in jobs]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(contextvars.copy_context().run, job) for job in jobs]
        return [future.result() for future in futures]


def initial_solution(text):
    """Node voltages of the initial transient solution that ngspice prints in batch mode, without branch currents."""
    _, found, rest = text.partition("Initial Transient Solution")
    if not found:
        raise SimulationError("the log holds no initial transient solution")
    volts, started = {}, False
    for line in rest.splitlines():
        fields = line.split()
        if not started:
            started = fields == ["Node", "Voltage"]
            continue
        if fields and set(fields[0]) == {"-"}:
            continue
        if len(fields) != 2:
            break
        try:
            value = float(fields[1])
        except ValueError:
            raise SimulationError(f"unreadable line of the initial transient solution: {line}") from None
        if "#" not in fields[0]:
            volts[fields[0]] = value
    if not volts:
        raise SimulationError("the initial transient solution holds no node voltage")
    return volts


def figure(text, name):
    """The last 'name = value' that a deck printed, as a float."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, re.MULTILINE)
    if not found:
        raise SimulationError(f"no value printed for {name}")
    return float(found[-1])
