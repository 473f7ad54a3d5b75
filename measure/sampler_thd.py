"""Tracking distortion of the sampler from its held samples."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure.records import RecordError

SAMPLES = 16
CYCLES = 3
HARMONICS = range(2, 8)


def read_held(path, samples=SAMPLES):
    """Held values from the file that the sampler_thd bench writes, one numbered sample a line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} does not exist")
    lines = path.read_text().strip().splitlines()
    if not lines or lines[0].split() != ["sample", "held_mv"]:
        raise RecordError(f"{path} does not start with the header 'sample held_mv'")
    values = []
    for number, line in enumerate(lines[1:], start=1):
        words = line.split()
        try:
            index, value = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise RecordError(f"{path}: unreadable line {line!r}") from None
        if len(words) != 2 or index != number:
            raise RecordError(f"{path}: line {line!r} is not sample {number}")
        if not math.isfinite(value):
            raise RecordError(f"{path}: sample {number} is {value}")
        values.append(value)
    if len(values) != samples:
        raise RecordError(f"{path} holds {len(values)} samples, not {samples}")
    return np.array(values)


def harmonic_bin(harmonic, cycles, samples):
    """Bin on which a harmonic of a coherent record lands after folding."""
    place = (harmonic * cycles) % samples
    return min(place, samples - place)


def harmonics_db(held, cycles=CYCLES, harmonics=HARMONICS):
    """Each harmonic against the fundamental in dB, and the total."""
    samples = len(held)
    spectrum = np.abs(np.fft.rfft(held - np.mean(held)))
    fundamental = spectrum[cycles]
    others = np.delete(spectrum, [0, cycles])
    if fundamental <= 0 or fundamental <= np.max(others):
        raise RecordError(f"the fundamental on bin {cycles} is not the largest line of the record")
    levels = {}
    for harmonic in harmonics:
        place = harmonic_bin(harmonic, cycles, samples)
        if place in (0, cycles) or place in [harmonic_bin(h, cycles, samples) for h in harmonics if h < harmonic]:
            raise RecordError(f"harmonic {harmonic} folds onto an occupied bin {place}")
        levels[harmonic] = spectrum[place] / fundamental
    total = math.sqrt(sum(level**2 for level in levels.values()))
    in_db = {harmonic: 20 * math.log10(max(level, 1e-12)) for harmonic, level in levels.items()}
    return in_db, 20 * math.log10(max(total, 1e-12))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("held", help="held.txt of the sampler_thd bench")
    args = parser.parse_args(argv)
    try:
        held = read_held(args.held)
        levels, total = harmonics_db(held)
    except RecordError as error:
        print(f"sampler_thd: {error}", file=sys.stderr)
        return 1
    amplitude = np.abs(np.fft.rfft(held))[CYCLES] * 2 / len(held)
    print(f"fundamental amplitude {amplitude:.3f} mV differential")
    for harmonic, level in levels.items():
        print(f"harmonic {harmonic}: {level:.1f} dB")
    print(f"thd_db = {total:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
