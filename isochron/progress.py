"""Progress of a long characterisation on standard error."""

import sys
import time


class Progress:
    """Tasks done of total, runs, cache hits and the time left, from the runs still expected.

    On a terminal one line is redrawn; otherwise a line is printed at every tenth of the tasks.
    """

    def __init__(self, label, stream=None, steps=10):
        self.label = label
        self.stream = stream or sys.stderr
        self.terminal = self.stream.isatty()
        self.steps = steps
        self.total = self.done = self.runs = self.hits = 0
        self.points_left = 0
        self.printed = 0
        self.started = time.perf_counter()

    def expect(self, tasks, points):
        self.total += tasks
        self.points_left += points

    def unexpect(self, tasks, points):
        self.total -= tasks
        self.points_left -= points

    def finished(self, points, runs, hits):
        self.done += 1
        self.points_left -= points
        self.runs += runs
        self.hits += hits
        self.show()

    def line(self):
        elapsed = time.perf_counter() - self.started
        finished = self.runs + self.hits
        if finished and self.points_left > 0:
            left = f"about {elapsed * self.points_left / finished:.0f} s left"
        else:
            left = "no estimate yet" if self.points_left > 0 else "done"
        return (f"{self.label}: {self.done}/{self.total} tasks, {self.runs} runs, {self.hits} cache hits, "
                f"{elapsed:.0f} s, {left}")

    def show(self):
        if self.terminal:
            print("\r" + self.line(), end="\n" if self.done == self.total else "", file=self.stream, flush=True)
            return
        step = max(1, self.total // self.steps)
        if self.done == self.total or self.done - self.printed >= step:
            self.printed = self.done
            print(self.line(), file=self.stream, flush=True)
