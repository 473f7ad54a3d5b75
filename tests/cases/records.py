"""Synthetic converter records in the form the whole-converter benches write."""

import numpy as np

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
