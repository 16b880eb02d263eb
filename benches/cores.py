"""The machine's cores, shared by the simulations of every bench that runs on it.

signoff starts each bench run with one core of its own. A bench's first simulation at a time runs on
that core at once, so no bench waits behind another for its first run. Each further simulation at the
same time takes a spare core and waits while there is none. A core is spare when it is not counted by

- a bench process that holds its registration (one core each, the core that signoff gave it),
- a spare core already taken by a simulation, or
- a simulation or tool (ngspice, openroad, klayout, ...) that no registered bench started, such as
  signoff's own deck runs, its layout checks or a hand run.

Waiters with a lower priority number take spare cores first; within a priority the bench that holds
the fewest spare cores goes first, then the longest waiting, so that the long benches (lock, model and
stress) share the cores that the others leave.

The state is a folder of locked files under the temporary folder, so that every process on the
machine shares it and a file left by a process that died is seen as free (its lock ends with it).
"""
import contextlib
import fcntl
import itertools
import os
import tempfile
import threading
import time
from pathlib import Path

FOLDER = Path(tempfile.gettempdir()) / "goulitclock-cores"
TOOLS = {"ngspice", "openroad", "klayout", "magic", "netgen", "yosys", "iverilog", "vvp", "verilator"}
POLL = 0.5                              # seconds between looks for a spare core
PRIORITY = 2                            # a bench sets its own: the lock, model and stress benches 0

_base = threading.Lock()                # the bench's own core
_registered = None                      # open file of this process's registration
_counter = itertools.count()
_guard = threading.Lock()


def cores():
    return len(os.sched_getaffinity(0))


@contextlib.contextmanager
def _mutex(folder):
    with open(folder / "mutex", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def _held(path):
    """True while the process that made the file holds its lock; a free file is removed."""
    try:
        with open(path, "a") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
            path.unlink(missing_ok=True)
            return False
    except FileNotFoundError:
        return False


def _hold(path):
    handle = open(path, "a")
    fcntl.flock(handle, fcntl.LOCK_EX)
    return handle


def _release(handle, path):
    path.unlink(missing_ok=True)
    handle.close()


def _pid_of(path):
    return int(path.name.split("-")[1])


def processes(proc=Path("/proc")):
    """{pid: (name, parent pid)} of every process that can be read."""
    found = {}
    for entry in proc.iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        found[int(entry.name)] = (name, int(fields[1]))
    return found


def foreign(table, benches):
    """Tool processes in `table` ({pid: (name, parent)}) that none of the `benches` pids started."""
    count = 0
    for pid, (name, parent) in table.items():
        if name not in TOOLS:
            continue
        seen = set()
        while parent not in benches and parent > 1 and parent not in seen and parent in table:
            seen.add(parent)
            parent = table[parent][1]
        if parent not in benches:
            count += 1
    return count


def spare(total, benches, extras, others):
    """Cores free for one more simulation beside the benches' own."""
    return total - benches - extras - others


def _register(folder):
    global _registered
    with _guard:
        if _registered is None:
            folder.mkdir(parents=True, exist_ok=True)
            # made and locked under the mutex, so that no look at the folder finds it unlocked
            with _mutex(folder):
                _registered = _hold(folder / f"bench-{os.getpid()}")


def _ticket(path):
    """(priority, time, pid) of a wait or extra file, named KIND-PRIORITY-TIME-PID-N."""
    kind, priority, stamp, pid, _ = path.name.split("-")
    return int(priority), int(stamp), int(pid)


def order(waiting, extras):
    """Waiters in the order they take spare cores: by priority, then the waiter whose bench holds the
    fewest spare cores, so that benches of one priority share them, then the longest waiting."""
    held = {}
    for path in extras:
        pid = _ticket(path)[2]
        held[pid] = held.get(pid, 0) + 1

    def key(path):
        priority, stamp, pid = _ticket(path)
        return priority, held.get(pid, 0), stamp

    return sorted(waiting, key=key)


def _state(folder):
    benches = [path for path in folder.glob("bench-*") if _held(path)]
    extras = [path for path in folder.glob("extra-*") if _held(path)]
    waiting = order([path for path in folder.glob("wait-*") if _held(path)], extras)
    return {_pid_of(path) for path in benches}, len(extras), waiting


@contextlib.contextmanager
def core(priority=None, folder=None, total=None, look=processes):
    """Hold a core for one simulation: the bench's own if it is free, else a spare one.

    Yields "own" or "spare". `look` gives the process table that foreign tools are counted in.
    """
    priority = PRIORITY if priority is None else priority
    folder = Path(folder or FOLDER)
    total = total or cores()
    _register(folder)
    if _base.acquire(blocking=False):
        try:
            yield "own"
        finally:
            _base.release()
        return
    ticket = f"{priority}-{time.time_ns()}-{os.getpid()}-{next(_counter)}"
    wait_path = folder / f"wait-{ticket}"
    with _mutex(folder):
        wait = _hold(wait_path)
    taken = None
    try:
        while True:
            if _base.acquire(blocking=False):
                taken = "own"
                break
            with _mutex(folder):
                benches, extras, waiting = _state(folder)
                first = not waiting or waiting[0] == wait_path
                if first and spare(total, len(benches), extras, foreign(look(), benches)) > 0:
                    extra_path = folder / f"extra-{ticket}"
                    extra = _hold(extra_path)
                    taken = "spare"
                    break
            time.sleep(POLL)
    finally:
        _release(wait, wait_path)
    try:
        yield taken
    finally:
        if taken == "own":
            _base.release()
        else:
            _release(extra, extra_path)
