# ----------------------------------------------------------------------------
# tasks.py        independent simulations of one bench run, side by side
# ----------------------------------------------------------------------------
# A bench run of blocks or loop holds decks that share nothing until their
# figures are combined: the block testbenches, the trims deck, the band table,
# the transistor and the behavioural loop runs. Where cores stand idle, as at
# the end of a sign-off run or while the faults run, they run side by side and
# end in the time of the longest instead of the sum. On a full machine they run
# one after another, so they never slow the other runs. Each deck is still one
# ngspice run on one thread in its own folder.
import os
import statistics
import threading
import time
from concurrent.futures import ThreadPoolExecutor

from gazquad import spice

WORKERS = 4        # decks at once in one bench run at most
LOOKS = 5          # samples of the run queue for one reading
LOOK_S = 0.2
WAIT_S = 2.0


def runnable(text):
    """Runnable tasks in a /proc/loadavg line, less the one that reads it."""
    fields = text.split()
    if len(fields) != 5 or "/" not in fields[3]:
        raise ValueError(f"not a loadavg line: {text!r}")
    count = int(fields[3].split("/")[0])
    if count < 1:
        raise ValueError(f"no runnable task in {text!r}, not even the reader")
    return count - 1


def idle_cores(path="/proc/loadavg", cores=None, looks=LOOKS, look_s=LOOK_S):
    """Cores with nothing to run now: the core count less the runnable tasks.

    The median of a few looks keeps one short burst from starting a deck.
    """
    cores = cores or os.cpu_count()
    counts = []
    for look in range(looks):
        counts.append(runnable(open(path).read()))
        if look < looks - 1:
            time.sleep(look_s)
    return cores - statistics.median(counts)


def side_by_side(tasks, workers=WORKERS, idle=idle_cores, wait_s=WAIT_S):
    """Run the callables of tasks (name -> callable), at most workers at once.

    A task starts at once when no other task of this call runs, and otherwise only
    while idle() reads at least one idle core. Returns name -> (result, CPU seconds
    of the commands it ran). Every task runs to its end; then the first failure in
    the order of tasks is raised, so one failed deck never leaves another running
    unseen.
    """
    if workers < 1:
        raise ValueError("workers must be at least 1")
    gate = threading.Lock()
    running = [0]

    def start():
        while True:
            with gate:
                if running[0] == 0:
                    running[0] += 1
                    return
            if idle() >= 1:
                with gate:
                    running[0] += 1
                    return
            time.sleep(wait_s)

    def counted(task):
        start()
        try:
            begin = spice.thread_cpu_seconds()
            result = task()
            return result, spice.thread_cpu_seconds() - begin
        finally:
            with gate:
                running[0] -= 1

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(counted, task) for name, task in tasks.items()}
    return {name: future.result() for name, future in futures.items()}
