"""Synthetic converter records in the form the whole-converter benches write."""

import numpy as np

from measure.records import read_table

LSB = 1.8 / 1024
CLOCK = 1 / 14e6
LEVEL = 1.2


def ideal_code(volts):
    return int(np.clip(np.floor(volts / LSB) + 512, 0, 1023))


def write_record(path, inputs, codes, releases=(), sleeps=(), starts=None, step=1e-9):
    """A wrdata table with one conversion for each input, each starting at its clock in starts."""
    starts = list(starts) if starts is not None else [4 + 14 * number for number in range(len(codes))]
    end = (max(starts) + 15) * CLOCK
    time = np.arange(0, end, step)
    sample = np.zeros(time.shape)
    valid = np.zeros(time.shape)
    vdiff = np.zeros(time.shape)
    bits = np.zeros((10, time.size))
    previous = None
    for start, volts, code in zip(starts, inputs, codes):
        first = start * CLOCK

        # Track in c0 and c1, or in c1 alone when no conversion came just before
        track_from = first if previous == start - 14 else first + CLOCK
        sample[(time >= track_from) & (time < first + 2 * CLOCK)] = LEVEL
        previous = start
        vdiff[time >= first] = volts
        valid[(time >= first + 13 * CLOCK) & (time < first + 14 * CLOCK)] = LEVEL
        for position in range(10):
            bits[position, time >= first + 13 * CLOCK] = LEVEL * ((code >> (9 - position)) & 1)

    # Hold pd high until the first release, then follow the releases and sleeps
    pd = np.full(time.shape, LEVEL if releases else 0.0)
    for when, level in sorted([(t, 0.0) for t in releases] + [(t, LEVEL) for t in sleeps]):
        pd[time >= when] = level

    names = ["time", "vdiff", "v(pd)", "v(sample)", "v(valid)"] + [f"v(code{bit})" for bit in range(9, -1, -1)]
    table = np.vstack([time, vdiff, pd, sample, valid, bits]).T
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, table, fmt="%.9e")
    return path


def strobe_record(path, plates_before):
    """A record with a falling clock edge in every clock, cmp_en high in clocks 2 to 11."""
    step = 0.25e-9
    time = np.arange(0, 14 * CLOCK, step)
    phase = np.mod(time, CLOCK)
    clock = np.where(phase < CLOCK / 2, LEVEL, 0.0)
    enable = np.where((time >= 2 * CLOCK) & (time < 12 * CLOCK), LEVEL, 0.0)
    plates = np.zeros(time.shape)
    for number, value in enumerate(plates_before):
        start = (2 + number) * CLOCK
        plates[(time >= start) & (time < start + CLOCK)] = value
    names = ["time", "plates", "v(clk)", "v(cmp_en)"]
    with open(path, "w") as stream:
        stream.write(" ".join(names) + "\n")
        np.savetxt(stream, np.vstack([time, plates, clock, enable]).T, fmt="%.9e")
    return path


def converter_table(path, codes, plate_shift=0.0):
    """Table of one conversion a code, with a clock, cmp_en and plates as adc_dc writes them."""
    volts = [(code - 511.5) * LSB for code in codes]
    table = read_table(write_record(path, volts, codes))
    time = table["time"]
    phase = np.mod(time, CLOCK)
    table["v(clk)"] = np.where(phase < CLOCK / 2, LEVEL, 0.0)
    clock_number = np.mod(np.floor(time / CLOCK) - 4, 14)
    table["v(cmp_en)"] = np.where((clock_number >= 2) & (clock_number <= 11) & (time >= 4 * CLOCK), LEVEL, 0.0)
    table["plates"] = 1e-3 * np.sin(time / CLOCK) + plate_shift
    return table
