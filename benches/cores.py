"""Worker counts that follow the cores this process may run on."""

import os


def available():
    return len(os.sched_getaffinity(0))


def share(fraction, cores=None):
    """The whole number of workers in a fraction of the cores, at least one."""
    cores = available() if cores is None else cores
    if isinstance(cores, bool) or not isinstance(cores, int) or cores < 1:
        raise ValueError("need a positive whole number of cores, got %r" % (cores,))
    if not 0 < fraction <= 1:
        raise ValueError("a share of the cores lies in (0, 1], got %r" % (fraction,))
    return max(1, int(cores * fraction))


def workers(text, fraction):
    """A worker count from the command line: a whole number, or auto for a share of the cores."""
    if text == "auto":
        return share(fraction)
    try:
        count = int(text)
    except (TypeError, ValueError):
        raise ValueError("workers must be a whole number or auto, got %r" % (text,)) from None
    if count < 1:
        raise ValueError("need at least one worker, got %d" % count)
    return count
