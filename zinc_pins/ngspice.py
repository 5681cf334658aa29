"""libngspice through ctypes: one loaded circuit per process, forked workers."""

import ctypes
import ctypes.util
import hashlib
import os
import pickle
import re
import select
import struct
import sys
from pathlib import Path

import numpy as np

# OpenMP threads in a forked child deadlock ngspice, so these are set before the library is opened.
os.environ["OMP_NUM_THREADS"] = "1"

ERROR = re.compile(
    r"^(stderr\s+)?(error\b|error:|fatal|.*\berror on line\b|.*simulation\(s\) aborted|.*timestep too small|"
    r".*no such (command|vector)|.*could not find|.*unknown (subckt|model|device|parameter)|.*unable to find definition|"
    r".*singular matrix|.*gmin stepping failed|.*source stepping failed|.*iteration limit reached|.*doanalyses|"
    r".*is not a valid .* line|.*undefined parameter|.*cannot open|.*not found|.*too (few|many) parameters)",
    re.I)
HARMLESS = re.compile(r"(note|warning): (vg|v\w*): dc value used for op|no compatibility mode selected", re.I)
STOPPED = re.compile(r"condition met: stop\b|doanalyses: pause requested|tran simulation interrupted", re.I)
STOP_MET = re.compile(r"condition met: stop\b", re.I)
INTERRUPTED = re.compile(r"simulation interrupted", re.I)
# ngspice-45 at times reports the pause of a met stop as this, with the vectors ending at the stop's point
PAUSE_AS_LIMIT = re.compile(r"doanalyses: too many iterations without convergence", re.I)

# version of the checks that judge a raw run before it is cached (error lines, the stop read back, the point limit,
# equal vector lengths); raised whenever one of them changes, so that no run passed by an older check is replayed
ACCEPTANCE = 2

LOADS = {}
STATE = {"worker": False, "ran": False}    # a fork_map worker; an analysis ran in this process
STARTUP = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_SendData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
_SendInit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
_Running = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def library_path():
    found = os.environ.get("ZINC_PINS_NGSPICE") or ctypes.util.find_library("ngspice")
    if not found:
        raise SimulationError("libngspice not found: install ngspice's shared library or set ZINC_PINS_NGSPICE")
    return found


def loaded_digest():
    """SHA-256 of the libngspice file this process has mapped, since one version string covers many builds."""
    for line in Path("/proc/self/maps").read_text().split("\n"):
        words = line.split()
        if len(words) >= 6 and "libngspice" in Path(words[-1]).name:
            return hashlib.sha256(Path(words[-1]).read_bytes()).hexdigest()
    raise SimulationError("libngspice is not mapped into this process")


class Session:
    """The process's one ngspice. Every message is kept; an error line voids the run."""

    _instance = None

    def __new__(cls):
        if cls._instance is None:
            cls._instance = super().__new__(cls)
            cls._instance._start()
        return cls._instance

    def _start(self):
        # our own start-up file only
        folder = Path(os.environ.get("ZINC_PINS_BUILD", "build"), "spice")
        folder.mkdir(parents=True, exist_ok=True)
        os.environ["SPICE_USERINIT_DIR"] = str(folder.resolve())
        (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
        self.lib = ctypes.CDLL(library_path())
        self.lines, self.exited, self.points = [], None, 0
        self._callbacks = (_SendChar(self._char), _SendStat(self._stat), _Exit(self._exit),
                           _SendData(self._data), _SendInit(self._init), _Running(self._running))
        self.lib.ngSpice_Init(*self._callbacks, None)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.lib.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)
        self.deck, self.corner, self.loaded = None, None, []
        for line in STARTUP:
            self.command(line)
        # numpy builds its ctypes views on first use, so a forked child would pay it in every analysis
        cell = (ctypes.c_double * 1)()
        np.ctypeslib.as_array(ctypes.cast(cell, ctypes.POINTER(ctypes.c_double)), shape=(1,))
        self.version = self._version()
        self.build = f"{self.version} {loaded_digest()} {'; '.join(STARTUP)}"

    # callbacks
    def _char(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _stat(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _data(self, values, count, ident, user):
        self.points += 1
        return 0

    def _init(self, info, ident, user):
        return 0

    def _running(self, running, ident, user):
        return 0

    def _version(self):
        self.lines = []
        self.lib.ngSpice_Command(b"version -s")
        text = " ".join(self.lines)
        found = re.search(r"ngspice-\S+", text)
        if not found:
            raise SimulationError(f"ngspice gave no version: {text[:200]}")
        return found[0]

    def errors(self, lines, expected=None):
        """Error lines. With a stop expected, an iteration limit counts as its pause only after the stop is met, in
        output that also says, after the met stop, that the simulation was interrupted."""
        met = next((n for n, line in enumerate(lines) if expected and STOP_MET.search(line)), None)
        interrupted = met is not None and any(INTERRUPTED.search(line) for line in lines[met + 1:])
        bad = []
        for n, line in enumerate(lines):
            if not ERROR.search(line) or HARMLESS.search(line) or (expected and expected.search(line)):
                continue
            if interrupted and n > met and PAUSE_AS_LIMIT.search(line):
                continue
            bad.append(line)
        return bad

    def command(self, text, name=None, expected=None):
        """Runs one ngspice command and returns its output lines; an error line raises, unless expected matches it."""
        self.lines, self.exited = [], None
        status = self.lib.ngSpice_Command(text.encode())
        lines = self.lines
        bad = self.errors(lines, expected)
        if status or bad or self.exited is not None:
            where = name or self.deck or "ngspice"
            raise SimulationError(f"{where}: {text.split()[0] if text.split() else text}: " + "; ".join((bad or lines)[-4:]))
        return lines

    def load(self, name, text, corner_key):
        """Parses a whole deck. Counted per corner key, since a model load is the expensive step."""
        lines = [line for line in text.split("\n")]
        if lines[-1].strip().lower() != ".end":
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self.lines, self.exited = [], None
        status = self.lib.ngSpice_Circ(array)
        LOADS[corner_key] = LOADS.get(corner_key, 0) + 1
        bad = self.errors(self.lines)
        if status or bad:
            raise SimulationError(f"{name}: load failed: " + "; ".join((bad or self.lines)[-4:]))
        self.deck, self.corner = name, corner_key
        self.loaded.append(name)
        return self.lines

    def select(self, name):
        """Makes a loaded deck current again; ngspice numbers its circuits from the newest, starting at 1."""
        if self.deck == name:
            return
        if name not in self.loaded:
            raise SimulationError(f"{name}: not loaded")
        self.command(f"setcirc {len(self.loaded) - self.loaded.index(name)}", name)
        self.deck = name

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real:
            raise SimulationError(f"{self.deck}: no vector {name}")
        length = info.contents.length
        return np.ctypeslib.as_array(info.contents.real, shape=(length,)).copy()

    def vectors(self, names):
        return {name: self.vector(name) for name in names}

    def analysis(self, commands, saves, name=None, max_points=None):
        """Runs commands (alters, options, stops, then one analysis) and returns the saved vectors.

        A `stop when` among the commands pauses the analysis where it is met, and ngspice's pause lines are then
        no error. Stops outlive `destroy all`, so every breakpoint is deleted first.
        """
        self.command("destroy all", name)
        self.command("delete all", name)
        # long command lines are cut inside ngspice, so saves go in short pieces
        for start in range(0, len(saves), 8):
            self.command("save " + " ".join(saves[start:start + 8]), name)
        self.points = 0
        STATE["ran"] = True
        expected = STOPPED if any(text.split()[:1] == ["stop"] for text in commands) else None
        log, stops = [], []
        for text in commands:
            log += self.command(text, name, expected)
            if text.split()[:1] == ["stop"]:
                # ngspice cuts a command line of about 1 kB without a word, so the stop is read back
                stops.append(" ".join(text.split()))
                listed = [" ".join(found[1].split()) for found in
                          (re.match(r"^(?:stdout\s+)?\d+\s+(stop\b.*)$", line.strip()) for line in self.command("status", name))
                          if found]
                if listed != stops:
                    raise SimulationError(f"{name or self.deck}: ngspice did not take the stop of {len(text)} characters")
        if max_points is not None and self.points > max_points:
            raise SimulationError(f"{name or self.deck}: {self.points} time points, over the limit of {max_points}")
        found = self.vectors(saves)
        lengths = {len(vector) for vector in found.values()}
        if len(lengths) > 1:
            short = min(found, key=lambda key: len(found[key]))
            raise SimulationError(f"{name or self.deck}: vector {short} has {len(found[short])} points, others {max(lengths)}")
        self.command("destroy all", name)
        return found


def load_count(corner_key=None):
    return sum(LOADS.values()) if corner_key is None else LOADS.get(corner_key, 0)


def _send(pipe, payload):
    data = pickle.dumps(payload)
    os.write(pipe, struct.pack("<Q", len(data)))
    view = memoryview(data)
    while view:
        view = view[os.write(pipe, view[:1 << 20]):]


def _receive(pipe):
    head = b""
    while len(head) < 8:
        chunk = os.read(pipe, 8 - len(head))
        if not chunk:
            raise SimulationError("a worker ended without a result")
        head += chunk
    size, parts, got = struct.unpack("<Q", head)[0], [], 0
    while got < size:
        chunk = os.read(pipe, min(1 << 20, size - got))
        if not chunk:
            raise SimulationError("a worker ended before its result was whole")
        parts.append(chunk)
        got += len(chunk)
    return pickle.loads(b"".join(parts))


def _portable(error):
    """The exception itself where it pickles, else a SimulationError with its text."""
    try:
        pickle.dumps(error)
        return error
    except Exception:
        return SimulationError(f"{type(error).__name__}: {error}")


def _fork(work):
    """A child that runs work() and sends back what it returns: (pid, the pipe's read end)."""
    sys.stdout.flush()
    sys.stderr.flush()
    read, write = os.pipe()
    pid = os.fork()
    if pid == 0:
        os.close(read)
        code = 0
        try:
            payload = work()
            sys.stdout.flush()
            sys.stderr.flush()
            _send(write, payload)
        except BaseException:
            code = 1
        finally:
            os._exit(code)
    os.close(write)
    return pid, read


def _own_loads(before):
    """The loads of this process since it was forked."""
    return {key: count - before.get(key, 0) for key, count in LOADS.items() if count > before.get(key, 0)}


def ended(status):
    """How a child that sent no whole result ended."""
    if os.WIFSIGNALED(status):
        return f"killed by signal {os.WTERMSIG(status)}"
    return f"exit code {os.WEXITSTATUS(status)}"


def in_worker():
    """True in a fork_map worker, whose tasks may run analyses that set every value they depend on."""
    return STATE["worker"]


def isolated(function, *arguments, label=None):
    """function(*arguments) in a forked child, so that this process's ngspice is left as it was.

    Each analysis runs this way, so it starts from the deck as loaded whatever ran before it. A corner of a
    command also loads in a child of its own, because a second model load in one process takes several times as
    long as the first. The child's own loads are added to this process's count.
    """
    return isolated_all([(function, arguments, label)])[0]


def isolated_all(calls):
    """[function(*arguments)] of each (function, arguments, label), each in a forked child of its own, all running
    at once. Every child is waited for, and the first failure in call order is raised."""
    if STATE["ran"]:
        label = calls[0][2] if calls else None
        raise SimulationError(f"{label or 'a forked child'}: this process has run an analysis, so a child of it "
                              "would not start from the deck as loaded")
    inherited = dict(LOADS)
    children = []
    for function, arguments, label in calls:
        def work(function=function, arguments=arguments):
            try:
                return True, function(*arguments), _own_loads(inherited)
            except Exception as error:
                return False, _portable(error), _own_loads(inherited)

        pid, read = _fork(work)
        children.append((pid, read, label))

    results, failure = [], None
    for pid, read, label in children:
        try:
            ok, value, loads = _receive(read)
        except SimulationError as error:
            os.close(read)
            _, status = os.waitpid(pid, 0)
            failure = failure or SimulationError(f"{label or 'a forked child'}: {error} ({ended(status)})")
            results.append(None)
            continue
        os.close(read)
        os.waitpid(pid, 0)
        for key, count in loads.items():
            LOADS[key] = LOADS.get(key, 0) + count
        if not ok:
            failure = failure or value
        results.append(value)
    if failure is not None:
        raise failure
    return results


def _worker(function, tasks, orders, replies):
    """A worker's loop: a task index in, its result out, until the order pipe closes."""
    STATE["worker"] = True
    while True:
        head = b""
        while len(head) < 8:
            chunk = os.read(orders, 8 - len(head))
            if not chunk:
                return
            head += chunk
        index = struct.unpack("<q", head)[0]
        before = dict(LOADS)
        try:
            payload = (index, True, function(tasks[index]), _own_loads(before))
        except Exception as error:
            payload = (index, False, _portable(error), _own_loads(before))
        sys.stdout.flush()
        sys.stderr.flush()
        _send(replies, payload)


def fork_map(function, tasks, jobs, folder="build/runs", describe=repr):
    """function(task) for every task, in at most `jobs` workers forked from this process.

    A worker takes the next task as soon as it is free, in the order given, so the caller puts the longest first.
    A worker forks a child for each analysis, except an analysis that sets every value it depends on, which runs in
    the worker itself, so one worker serves many tasks.
    Results come back in task order. After the first failure no task starts, and the failure of the earliest task
    is raised.
    """
    tasks = list(tasks)
    if not tasks:
        return []
    jobs = max(1, min(jobs, len(tasks)))
    workers = {}
    for worker in range(jobs):
        Path(folder, str(worker)).mkdir(parents=True, exist_ok=True)
        orders_read, orders_write = os.pipe()
        replies_read, replies_write = os.pipe()
        sys.stdout.flush()
        sys.stderr.flush()
        pid = os.fork()
        if pid == 0:
            code = 0
            try:
                for other in workers.values():
                    os.close(other["orders"])
                    os.close(other["replies"])
                os.close(orders_write)
                os.close(replies_read)
                _worker(function, tasks, orders_read, replies_write)
            except BaseException:
                code = 1
            finally:
                os._exit(code)
        os.close(orders_read)
        os.close(replies_write)
        workers[replies_read] = {"pid": pid, "orders": orders_write, "replies": replies_read, "task": None}

    results, failures, started = {}, {}, 0

    def give(entry):
        nonlocal started
        entry["task"] = started
        os.write(entry["orders"], struct.pack("<q", started))
        started += 1

    try:
        for entry in workers.values():
            if started < len(tasks):
                give(entry)
        while any(entry["task"] is not None for entry in workers.values()):
            busy = [read for read, entry in workers.items() if entry["task"] is not None]
            ready, _, _ = select.select(busy, [], [])
            for read in ready:
                entry = workers[read]
                index = entry["task"]
                try:
                    got, ok, value, loads = _receive(read)
                except SimulationError:
                    os.close(entry["orders"])
                    _, status = os.waitpid(entry["pid"], 0)
                    entry["pid"] = None
                    failures[index] = SimulationError(f"task {index} ({describe(tasks[index])[:200]}): a worker ended "
                                                      f"without a whole result ({ended(status)})")
                    entry["task"] = None
                    continue
                for key, count in loads.items():
                    LOADS[key] = LOADS.get(key, 0) + count
                if ok:
                    results[got] = value
                else:
                    failures[got] = value
                entry["task"] = None
                if started < len(tasks) and not failures:
                    give(entry)
    finally:
        for entry in workers.values():
            if entry["pid"] is not None:
                os.close(entry["orders"])
        for entry in workers.values():
            os.close(entry["replies"])
            if entry["pid"] is not None:
                os.waitpid(entry["pid"], 0)
    if failures:
        raise failures[min(failures)]
    return [results[index] for index in range(len(tasks))]
