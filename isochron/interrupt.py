"""Ctrl-C and SIGTERM as an exception in the main process, so a pool and its runs stop cleanly."""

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
    """In a worker: Ctrl-C reaches the whole process group, and the parent decides."""
    signal.signal(signal.SIGINT, signal.SIG_IGN)
