#!/usr/bin/env python3
"""The div edge counter and the lost-reference monitor against known clocks."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import icarus  # noqa: E402


def monitor_results(rtl_folder=icarus.RTL):
    return icarus.checked_results("monitor_test", 10, rtl_folder)


if __name__ == "__main__":
    sys.exit(icarus.main(monitor_results, "monitor"))
