# ----------------------------------------------------------------------------
# test_tasks.py   commands with their CPU time, and decks side by side
# ----------------------------------------------------------------------------
import subprocess
import sys
import threading
import time

import pytest

from gazquad import spice, tasks

BURN = "import time\nend = time.process_time() + {seconds}\nwhile time.process_time() < end: pass\n"


def burn(seconds, tmp_path, name):
    """A command of known CPU time; returns the CPU counted to this thread for it."""
    before = spice.thread_cpu_seconds()
    code, output = spice.call([sys.executable, "-c", BURN.format(seconds=seconds) + "print('done')"],
                              tmp_path, tmp_path / f"{name}.log", timeout=60)
    assert code == 0 and output.strip() == "done"
    return spice.thread_cpu_seconds() - before


def test_call_counts_the_cpu_of_its_command(tmp_path):
    # 0.4 s of CPU reads as 0.4 s, not half or double
    assert burn(0.4, tmp_path, "burn") == pytest.approx(0.4, abs=0.12)


def test_call_keeps_stderr_and_the_exit_code(tmp_path):
    code, output = spice.call([sys.executable, "-c", "import sys; sys.stderr.write('late\\n'); sys.exit(3)"],
                              tmp_path, tmp_path / "fail.log", timeout=60)
    assert code == 3 and "late" in output
    assert (tmp_path / "fail.log").read_text() == output


def test_call_ends_a_command_past_its_time(tmp_path):
    start = time.monotonic()
    with pytest.raises(subprocess.TimeoutExpired):
        spice.call([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path,
                   tmp_path / "slow.log", timeout=0.5)
    assert time.monotonic() - start < 10


def test_each_thread_counts_its_own_commands(tmp_path):
    counted = {}

    def worker(name, seconds):
        counted[name] = burn(seconds, tmp_path, name)

    threads = [threading.Thread(target=worker, args=("short", 0.2)),
               threading.Thread(target=worker, args=("long", 0.6))]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert counted["short"] == pytest.approx(0.2, abs=0.1)
    assert counted["long"] == pytest.approx(0.6, abs=0.15)


def free(cores):
    return lambda: cores


def test_side_by_side_returns_each_result_with_its_cpu(tmp_path):
    done = tasks.side_by_side({
        "long": lambda: (burn(0.5, tmp_path, "a"), "a")[1],
        "short": lambda: (burn(0.1, tmp_path, "b"), "b")[1],
    }, workers=2, idle=free(8))
    assert list(done) == ["long", "short"]
    assert done["long"][0] == "a" and done["short"][0] == "b"
    assert done["long"][1] == pytest.approx(0.5, abs=0.12)
    assert done["short"][1] == pytest.approx(0.1, abs=0.08)


def test_side_by_side_runs_together():
    # two tasks that each wait for the other can only end when both run at once
    barrier = threading.Barrier(2, timeout=10)
    done = tasks.side_by_side({"a": barrier.wait, "b": barrier.wait}, workers=2, idle=free(8))
    assert sorted(result for result, _ in done.values()) == [0, 1]


def test_side_by_side_runs_one_at_a_time_on_a_full_machine():
    spans = {}

    def task(name):
        def run():
            begin = time.monotonic()
            time.sleep(0.3)
            spans[name] = (begin, time.monotonic())
        return run

    tasks.side_by_side({"a": task("a"), "b": task("b"), "c": task("c")}, workers=3,
                       idle=free(0), wait_s=0.05)
    ordered = sorted(spans.values())
    assert len(ordered) == 3
    assert all(later[0] >= earlier[1] for earlier, later in zip(ordered, ordered[1:]))


def test_idle_cores_from_the_run_queue(tmp_path):
    # 3 runnable, one of them the reader: 2 busy of 8
    path = tmp_path / "loadavg"
    path.write_text("7.95 7.50 6.10 3/412 90210\n")
    assert tasks.idle_cores(path, cores=8, looks=1) == 6
    path.write_text("7.95 7.50 6.10 9/412 90210\n")
    assert tasks.idle_cores(path, cores=8, looks=1) == 0


@pytest.mark.parametrize("text", ["", "7.95 7.50 6.10", "7.95 7.50 6.10 x/412 90210",
                                  "7.95 7.50 6.10 412 90210", "7.95 7.50 6.10 0/412 90210"])
def test_garbled_loadavg_fails(tmp_path, text):
    path = tmp_path / "loadavg"
    path.write_text(text)
    with pytest.raises(ValueError):
        tasks.idle_cores(path, cores=8, looks=1)


@pytest.mark.parametrize("order", [("fails", "passes"), ("passes", "fails")])
def test_side_by_side_raises_a_failure_after_every_task_ended(order):
    ended = []

    def passes():
        time.sleep(0.2)
        ended.append("passes")

    def fails():
        raise spice.SimulationError("deck failed")

    work = {"fails": fails, "passes": passes}
    with pytest.raises(spice.SimulationError, match="deck failed"):
        tasks.side_by_side({name: work[name] for name in order}, workers=2, idle=free(8))
    assert ended == ["passes"]


def test_side_by_side_needs_a_worker():
    with pytest.raises(ValueError):
        tasks.side_by_side({"a": lambda: 1}, workers=0)
