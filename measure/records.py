"""Conversion records read from a whole-converter transient."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODE_BITS = [f"v(code{bit})" for bit in range(9, -1, -1)]


class RecordError(Exception):
    """The record is missing, cut short or not what the bench writes."""


@dataclass
class Conversion:
    sampled_at: float
    input_v: float
    valid_at: float
    code: int


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    lines = path.read_text().strip().splitlines()
    if len(lines) < 3:
        raise RecordError(f"{path} holds no records")
    names = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise RecordError(f"{path}: unreadable line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise RecordError(f"{path}: rows do not match the {len(names)} named columns")
    if np.any(np.diff(rows[:, 0]) <= 0):
        raise RecordError(f"{path}: time does not increase")
    return {name: rows[:, column] for column, name in enumerate(names)}


def column(table, name):
    if name not in table:
        raise RecordError(f"the record has no column {name}")
    return table[name]


def edges(time, signal, threshold, rising=True):
    """Times at which a logic signal crosses its threshold in one direction."""
    high = signal > threshold
    index = np.nonzero(high[1:] != high[:-1])[0]
    index = index[high[index + 1] == rising]
    found = []
    for i in index:
        fraction = (threshold - signal[i]) / (signal[i + 1] - signal[i])
        found.append(float(time[i] + fraction * (time[i + 1] - time[i])))
    return found


def logic_threshold(signal, name):
    """Half the high level of a logic signal."""
    threshold = 0.5 * float(np.max(signal))
    if threshold <= 0:
        raise RecordError(f"{name} never rises, so no logic level is known")
    return threshold


def conversions(table):
    """Each presented code with the input held when its sampling phase ended."""
    time = column(table, "time")
    sample = column(table, "v(sample)")
    valid = column(table, "v(valid)")
    threshold = logic_threshold(sample, "the sample signal")
    bits = np.array([column(table, name) for name in CODE_BITS]) > threshold
    ends = edges(time, sample, threshold, rising=False)
    starts = edges(time, valid, threshold, rising=True)
    falls = edges(time, valid, threshold, rising=False)
    found = []
    for start in starts:
        after = [fall for fall in falls if fall > start]
        before = [end for end in ends if end < start]
        if not after or not before:
            continue
        middle = 0.5 * (start + after[0])
        index = int(np.searchsorted(time, middle))
        code = int(sum(int(bit) << (9 - position) for position, bit in enumerate(bits[:, index])))
        held = before[-1] - 1e-9
        vdiff = column(table, "vdiff") if "vdiff" in table else None
        value = float(np.interp(held, time, vdiff)) if vdiff is not None else float("nan")
        found.append(Conversion(before[-1], value, start, code))
    return found


def strobe_plates(table, before=0.5e-9):
    """Top-plate difference just before each comparator strobe (falling clock with cmp_en high)."""
    time = column(table, "time")
    clock = column(table, "v(clk)")
    enable = column(table, "v(cmp_en)")
    plates = column(table, "plates")
    threshold = logic_threshold(clock, "the clock")
    strobes = [when for when in edges(time, clock, threshold, rising=False)
               if np.interp(when, time, enable) > threshold]
    if not strobes:
        raise RecordError("the record holds no strobe")
    return np.array(strobes), np.interp(np.array(strobes) - before, time, plates)
