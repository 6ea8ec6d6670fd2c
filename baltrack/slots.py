"""Simulation slots: no more simulations at once than cores, across every bench and configuration.

Every ngspice run of the benches holds one slot, and so do the Icarus runs of the
logic bench and the training, and the model run. A slot is one of as many lock
files as there are cores, in one folder that every bench of both sign-off
configurations shares, so the count holds however many benches the sign-off starts
at once. A reviewed CI run on a busy machine had eight lane slots, four demux decks
and four interpolator decks on eight cores, and each bench took 1.5 to 2.5 times
its CPU; at four runs a core the spacing deck took 16% more CPU than at one.

Waiters queue: a free slot goes to the waiter at the head of the queue, the waiters
marked first (the lane bench's runs) ahead of the others, and each kind in the order
it came. When every waiter polled the slots alike, a lane bench waited 16 minutes
for a slot for a 24 CPU s deck and ran 28.6 minutes against its 25, and with the
lane's runs first but the rest alike, an interpolator code sweep of 2.8 CPU minutes
waited 36 minutes of its 60-minute time-out on a machine with other work on it.
"""

import fcntl
import os
import tempfile
import threading
import time
from pathlib import Path

SLOTS = os.cpu_count() or 8
SLOT_FOLDER = "baltrack-ngspice-slots"

_waited = 0.0
_waited_lock = threading.Lock()


class SlotError(RuntimeError):
    pass


def folder():
    """$BALTRACK_SLOTS, or a folder in the temporary folder that every process on the machine finds."""
    return Path(os.environ.get("BALTRACK_SLOTS") or Path(tempfile.gettempdir()) / SLOT_FOLDER)


def waited_s():
    """Seconds this process has spent waiting for slots so far, over all its threads."""
    return _waited


class Slot:
    """One of count lock files in folder().

    acquire() waits until a slot is free and returns its index; release() frees it.
    As a context manager it holds a slot for the block and gives its index.
    """

    def __init__(self, count=None, wait_s=0.5, first=False):
        count = SLOTS if count is None else count
        if count < 1:
            raise SlotError(f"{count} simulation slots, at least one is needed")
        self.count = count
        self.wait_s = wait_s
        self.first = first
        self.handle = None
        self.index = None

    def acquire(self):
        global _waited
        if self.handle is not None:
            raise SlotError(f"slot {self.index} is already held")
        where = folder()
        where.mkdir(parents=True, exist_ok=True)
        started = time.monotonic()
        place = _join(where, self.first)
        try:
            while True:
                if _at_head(where, place[1].name):
                    index = self._take(where)
                    if index is not None:
                        with _waited_lock:
                            _waited += time.monotonic() - started
                        return index
                time.sleep(self.wait_s)
        finally:
            _leave(place)

    def _take(self, where):
        """A free slot's index, now held, or None."""
        for index in range(self.count):
            handle = open(where / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            self.handle, self.index = handle, index
            return index
        return None

    def release(self):
        if self.handle is not None:
            fcntl.flock(self.handle, fcntl.LOCK_UN)
            self.handle.close()
            self.handle = self.index = None

    @property
    def held(self):
        return self.handle is not None

    def __enter__(self):
        return self.acquire()

    def __exit__(self, *_):
        self.release()


def slot(count=None, wait_s=0.5, first=False):
    """A slot to hold with `with`, whose value is its index."""
    return Slot(count, wait_s, first)


# The queue: each waiter holds a lock on a file of its own in the folder "queue" while
# it waits. The file's name orders the queue: "0" for a waiter marked first or "1"
# for another, then the time it came in nanoseconds. A file whose lock can be taken
# was left by a process that has ended, and is removed.

def _join(where, first):
    """A waiter's locked queue file, put in place whole, so no one takes it for a stale one."""
    queue = where / "queue"
    queue.mkdir(exist_ok=True)
    handle = tempfile.NamedTemporaryFile(dir=queue, prefix=".new-", delete=False)
    fcntl.flock(handle, fcntl.LOCK_EX)
    name = f"{0 if first else 1}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
    os.rename(handle.name, queue / name)
    return handle, queue / name


def _leave(place):
    handle, path = place
    path.unlink(missing_ok=True)
    handle.close()


def _live(path):
    """Whether a queue file's waiter still waits; a file left by an ended process is removed."""
    try:
        handle = open(path, "a")
    except FileNotFoundError:
        return False
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
    except BlockingIOError:
        return True
    else:
        path.unlink(missing_ok=True)
        return False
    finally:
        handle.close()


def _at_head(where, name):
    """Whether no live waiter stands ahead of the queue file named."""
    ahead = sorted(path for path in (where / "queue").iterdir()
                   if not path.name.startswith(".") and path.name < name)
    return not any(_live(path) for path in ahead)


def first_waiting(where=None):
    """Whether a waiter marked first is waiting for a slot now; removes the files of ended processes."""
    queue = (where or folder()) / "queue"
    if not queue.is_dir():
        return False
    return any(_live(path) for path in sorted(queue.glob("0-*")))
