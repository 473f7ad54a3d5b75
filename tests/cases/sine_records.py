"""Synthetic sine records of a 10-bit converter, for the spectrum and code-density tests."""

import numpy as np

from cases.records import LSB

FULL_SCALE = 0.9
TOP = 1023


def sine(samples, cycles, peak_v, phase=0.3):
    return peak_v * np.sin(2 * np.pi * cycles * np.arange(samples) / samples + phase)


def quantise(volts, moved=None):
    """Codes of a converter whose transitions sit on whole LSB, except those moved by moved[code] LSB.

    moved[code] shifts the upper transition of that code, so the code widens by the amount
    and the code above it narrows by the same amount.
    """
    transitions = np.arange(1, TOP + 1, dtype=float)
    for code, shift in (moved or {}).items():
        transitions[code] += shift
    level = np.asarray(volts) / LSB + 512
    return np.searchsorted(transitions, level, side="right")


def tone_record(samples=4096, cycles=2007, dbfs=-0.5, spurs=None):
    """Stimulus and codes of a sine, with spurs added at {bin: dBc} before the quantiser."""
    peak = FULL_SCALE * 10 ** (dbfs / 20)
    stimulus = sine(samples, cycles, peak)
    converted = stimulus.copy()
    for place, level_dbc in (spurs or {}).items():
        converted += sine(samples, place, peak * 10 ** (level_dbc / 20), phase=1.1)
    return stimulus, quantise(converted)


def histogram_record(moved=None, samples=2**20, cycles=4099, overdrive=1.01):
    """Codes of a coherent sine a little over full scale, for the code-density test."""
    return quantise(sine(samples, cycles, overdrive * FULL_SCALE), moved)


def widened(code, size):
    """Transition moves that widen one code by size LSB and narrow each neighbour by half as much."""
    return {code - 1: -size / 2, code: size / 2}
