"""SNDR, SFDR and ENOB of a coherent sine record."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from measure.code_records import checked_codes, read_codes
from measure.records import RecordError

# Stimulus power outside its own bin must lie this far below the ideal quantisation noise
LEAKAGE_MARGIN_DB = 10


@dataclass(frozen=True)
class SineFigures:
    sndr_db: float
    sfdr_db: float
    enob: float
    fundamental_bin: int
    spur_bin: int


def bin_powers(values):
    """Complex amplitude and one-sided power of each bin from DC to half the sampling rate."""
    spectrum = np.fft.rfft(values) / len(values)
    power = np.abs(spectrum) ** 2
    power[1:-1] *= 2
    return spectrum, power


def sine_figures(codes, stimulus, bits=10):
    """SNDR, SFDR and ENOB of a record of codes taken from a coherent sine.

    The record must be coherent (a power-of-two length holding an odd number of cycles),
    so it is read without a window: the signal is the power in the fundamental bin, and
    noise and distortion are the power in every other bin but DC. The fundamental bin is
    taken from the stimulus, the differential input at each sampling instant. ENOB is
    (SNDR - 1.76 dB) / 6.02 dB ("Background Calibration of a 6-bit 1GSPS Split-Flash ADC",
    section 2.4.1).
    """
    codes = checked_codes(codes, bits)
    stimulus = np.asarray(stimulus, dtype=float)
    if stimulus.shape != codes.shape:
        raise RecordError(f"the record holds {codes.size} codes but {stimulus.size} input values")
    if not np.all(np.isfinite(stimulus)):
        raise RecordError("the record holds input values that are not numbers")

    # Find the fundamental from the stimulus
    stimulus_spectrum, stimulus_power = bin_powers(stimulus)
    fundamental = int(np.argmax(stimulus_power[1:])) + 1
    if stimulus_power[fundamental] <= 0:
        raise RecordError("the stimulus does not move")

    # Check that the record is coherent
    leakage = (np.sum(stimulus_power[1:]) - stimulus_power[fundamental]) / stimulus_power[fundamental]
    leakage_limit_db = -(6.02 * bits + 1.76 + LEAKAGE_MARGIN_DB)
    if leakage > 10 ** (leakage_limit_db / 10):
        raise RecordError(
            f"the stimulus leaks {10 * math.log10(leakage):.1f} dBc outside bin {fundamental}, "
            "so the record holds no whole number of cycles")
    if fundamental % 2 == 0:
        raise RecordError(f"the record holds {fundamental} cycles, not an odd number, so its phases repeat")

    # Check that the codes follow the stimulus
    code_spectrum, code_power = bin_powers(codes.astype(float))
    largest = int(np.argmax(code_power[1:])) + 1
    if largest != fundamental:
        raise RecordError(f"the codes' largest line is on bin {largest}, not on the stimulus's bin {fundamental}")
    angle = np.angle(code_spectrum[fundamental] * np.conj(stimulus_spectrum[fundamental]))
    if math.cos(angle) <= 0:
        raise RecordError(
            f"the codes' fundamental is {math.degrees(angle):.0f} degrees from the stimulus's, "
            "so the input's sign is swapped")

    # Take the figures from the bins
    signal = code_power[fundamental]
    others = code_power.copy()
    others[[0, fundamental]] = 0
    noise = np.sum(others)
    if noise <= 0:
        raise RecordError("the record holds no noise at all, which no quantised record can")
    spur = int(np.argmax(others))
    sndr_db = 10 * math.log10(signal / noise)
    sfdr_db = 10 * math.log10(signal / others[spur])
    enob = (sndr_db - 1.76) / 6.02
    return SineFigures(sndr_db, sfdr_db, enob, fundamental, spur)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="record of codes with their inputs, headed 'samples N'")
    parser.add_argument("--bits", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        codes, stimulus = read_codes(args.record, with_stimulus=True)
        figures = sine_figures(codes, stimulus, args.bits)
    except RecordError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    print(f"fundamental on bin {figures.fundamental_bin} of {len(codes)}, largest spur on bin {figures.spur_bin}")
    print(f"sndr_db = {figures.sndr_db:.3f}")
    print(f"sfdr_db = {figures.sfdr_db:.3f}")
    print(f"enob = {figures.enob:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
