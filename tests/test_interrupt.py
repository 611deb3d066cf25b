import os
import re
import signal
import subprocess
import sys
import time

import pytest

from isochron.interrupt import Interrupted

POLL = 0.1
POLLS = 600
PROGRESS = re.compile(r"(\d+) runs, (\d+) cache hits")


def _start(tmp_path, jobs=2):
    return subprocess.Popen([sys.executable, "-m", "isochron", "characterise", "--corner", "tt_1p20V_25C", "--cells",
                             "sg13g2_nand2b_1", "-j", str(jobs), "--out", str(tmp_path / "out.lib"), "--build",
                             str(tmp_path / "build")], stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                            start_new_session=True)


def _read(process):
    try:
        return os.read(process.stderr.fileno(), 1 << 16).decode(errors="replace")
    except BlockingIOError:
        return ""


def _until(process, wanted):
    """Reads progress lines until wanted(runs, hits) holds; the polls are counted, not timed."""
    os.set_blocking(process.stderr.fileno(), False)
    seen = ""
    for _ in range(POLLS):
        seen += _read(process)
        for runs, hits in PROGRESS.findall(seen):
            if wanted(int(runs), int(hits)):
                return seen
        if process.poll() is not None:
            break
        time.sleep(POLL)
    pytest.fail(f"no progress line met the condition; stderr was:\n{seen}")


def _stopped(process, number):
    os.killpg(process.pid, number)
    for _ in range(POLLS):
        if process.poll() is not None:
            return process.returncode, _read(process)
        time.sleep(POLL)
    os.killpg(process.pid, signal.SIGKILL)
    pytest.fail("the run did not stop")


def test_interrupt_stops_the_run_and_the_cache_carries_on(tmp_path):
    first = _start(tmp_path)
    _until(first, lambda runs, hits: runs >= 40)
    status, said = _stopped(first, signal.SIGINT)
    assert status == 130
    assert "stopped by SIGINT; no library was written" in said
    assert not (tmp_path / "out.lib").exists()

    # Many workers reading cached points: a worker killed by the group's signal while it held the
    # pool's task queue lock used to leave the pool's shutdown waiting, in 6 of 8 trials.
    second = _start(tmp_path, jobs=8)
    _until(second, lambda runs, hits: hits >= 40)
    status, said = _stopped(second, signal.SIGTERM)
    assert status == 143 and "stopped by SIGTERM" in said
    assert not (tmp_path / "out.lib").exists()


def test_status_follows_the_signal():
    assert Interrupted(signal.SIGINT).status == 130
    assert Interrupted(signal.SIGTERM).status == 143
