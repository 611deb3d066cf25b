"""Ctrl-C and SIGTERM as an exception in the main process, so a pool and its runs stop cleanly."""

import os
import signal
from contextlib import contextmanager

SIGNALS = (signal.SIGINT, signal.SIGTERM)


class Interrupted(RuntimeError):
    def __init__(self, number, message=None):
        self.number = number
        super().__init__(message or f"stopped by {signal.Signals(number).name}")

    @property
    def status(self):
        return 128 + self.number


def _raise(number, frame):
    # One signal is enough: a second one while the pool shuts down would cut that short.
    for found in SIGNALS:
        signal.signal(found, signal.SIG_IGN)
    raise Interrupted(number)


@contextmanager
def interruptible():
    previous = {number: signal.signal(number, _raise) for number in SIGNALS}
    try:
        yield
    finally:
        for number, handler in previous.items():
            signal.signal(number, handler)


def leave_to_parent():
    """In a worker: the worker leaves the run's process group, so Ctrl-C or SIGTERM sent to the group
    reaches the parent alone, and the parent stops the pool. A worker killed by the group's SIGTERM
    could die holding the pool's task queue lock, and the pool's shutdown would then wait for it
    for ever."""
    os.setpgid(0, 0)
    signal.signal(signal.SIGINT, signal.SIG_IGN)
