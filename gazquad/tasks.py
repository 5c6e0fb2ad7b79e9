# ----------------------------------------------------------------------------
# tasks.py        independent simulations of one bench run, side by side
# ----------------------------------------------------------------------------
# A bench run of blocks or loop holds decks that share nothing until their
# figures are combined: the block testbenches, the trims deck, the band table,
# the transistor and the behavioural loop runs. Run side by side, they end in
# the time of the longest instead of the sum, which shortens the tail of the
# CI run where only those runs are left. Each deck is still one ngspice run on
# one thread in its own folder.
from concurrent.futures import ThreadPoolExecutor

from gazquad import spice

WORKERS = 4   # decks at once in one bench run: the band table and the longest testbenches


def side_by_side(tasks, workers=WORKERS):
    """Run the callables of tasks (name -> callable), at most workers at once.

    Returns name -> (result, CPU seconds of the commands it ran). Every task runs
    to its end; then the first failure in the order of tasks is raised, so one
    failed deck never leaves another running unseen.
    """
    if workers < 1:
        raise ValueError("workers must be at least 1")

    def counted(task):
        start = spice.thread_cpu_seconds()
        result = task()
        return result, spice.thread_cpu_seconds() - start

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(counted, task) for name, task in tasks.items()}
    return {name: future.result() for name, future in futures.items()}
