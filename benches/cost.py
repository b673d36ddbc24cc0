"""Processor minutes of a bench run, its simulators' among them."""

import resource


def processor_seconds():
    """User and system time of this process and of every child process it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def cpu_minutes():
    return processor_seconds() / 60


def report():
    print("cpu_minutes = %.2f" % cpu_minutes())
