"""Simulation slots: no more simulations at once than cores, across every bench and configuration.

Every ngspice run of the benches holds one slot, and so do the Icarus runs of the
logic bench and the training, and the model run. A slot is one of as many lock
files as there are cores, in one folder that every bench of both sign-off
configurations shares, so the count holds however many benches the sign-off starts
at once. A reviewed CI run on a busy machine had eight lane slots, four demux decks
and four interpolator decks on eight cores, and each bench took 1.5 to 2.5 times
its CPU; at four runs a core the spacing deck took 16% more CPU than at one.

A waiter marked first (the lane bench's runs) goes before every other: while one
waits, no other waiter takes a free slot. With every waiter alike, a lane bench
waited 16 minutes for a slot for a 24 CPU s deck and ran 28.6 minutes against its
25, while the sign-off as a whole was bound by its CPU.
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

    def __init__(self, count=None, wait_s=1.0, first=False):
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
        marker = _mark_first(where) if self.first else None
        try:
            while True:
                if self.first or not first_waiting(where):
                    index = self._take(where)
                    if index is not None:
                        with _waited_lock:
                            _waited += time.monotonic() - started
                        return index
                time.sleep(self.wait_s)
        finally:
            if marker is not None:
                _unmark(marker)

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


def slot(count=None, wait_s=1.0, first=False):
    """A slot to hold with `with`, whose value is its index."""
    return Slot(count, wait_s, first)


# Waiters marked first each hold a lock on a marker file in the folder "first" while
# they wait. A marker whose lock can be taken is left from a process that has ended.

def _mark_first(where):
    """A locked marker file of a first waiter, put in place whole, so no one takes it for a stale one."""
    markers = where / "first"
    markers.mkdir(exist_ok=True)
    handle = tempfile.NamedTemporaryFile(dir=markers, prefix=".new-", delete=False)
    fcntl.flock(handle, fcntl.LOCK_EX)
    final = markers / f"waiter-{os.getpid()}-{threading.get_ident()}-{time.monotonic_ns()}"
    os.rename(handle.name, final)
    return handle, final


def _unmark(marker):
    handle, path = marker
    path.unlink(missing_ok=True)
    handle.close()


def first_waiting(where=None):
    """Whether a waiter marked first is waiting for a slot now; removes the markers of ended processes."""
    markers = (where or folder()) / "first"
    if not markers.is_dir():
        return False
    waiting = False
    for path in markers.glob("waiter-*"):
        try:
            handle = open(path, "a")
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            waiting = True
        else:
            path.unlink(missing_ok=True)
        finally:
            handle.close()
    return waiting
