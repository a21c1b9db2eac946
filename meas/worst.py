"""Worst case over runs."""

import math

from .wrdata import MeasurementError


def worst(values, sense):
    """The worst of several runs: the largest for sense 'max', the smallest for 'min'.

    Runs are (label, value) pairs, and the pair of the worst run comes back.
    """
    runs = list(values)
    if not runs:
        raise MeasurementError("no runs to compare")
    for label, value in runs:
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"run {label} has no figure")
    if sense == "max":
        return max(runs, key=lambda run: run[1])
    if sense == "min":
        return min(runs, key=lambda run: run[1])
    raise ValueError(f"unknown sense {sense!r}")
