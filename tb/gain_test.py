#!/usr/bin/env python3
"""Integral gains, gear change, ratio timing and dither of the controller."""

import sys

import icarus


def gain_results(rtl_folder=icarus.RTL):
    return icarus.checked_results("gain_test", 80, rtl_folder)


if __name__ == "__main__":
    sys.exit(icarus.main(gain_results, "gain"))
