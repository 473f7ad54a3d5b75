"""DNL and INL from the code density of a sine."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from measure.code_records import checked_codes, read_codes
from measure.records import RecordError


@dataclass(frozen=True)
class CodeDensity:
    codes: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    dnl_lsb: float
    inl_lsb: float
    worst_dnl_code: int
    worst_inl_code: int


def code_density(codes, bits=10):
    """DNL and INL of the interior codes from the histogram of a coherent sine that overdrives both ends.

    The sine's offset and amplitude follow from the counts in the two end codes, with the
    first and last transitions at their ideal places. Each transition is then where the
    sine's arcsine distribution reaches the share of samples below it, so a code's width
    is read against that distribution and not against a uniform one. DNL is each
    interior code's width less 1 LSB, and INL is the sum of DNL up to and including the
    code, which is its upper transition against the line through the end transitions.
    """
    codes = checked_codes(codes, bits)
    top = 2**bits - 1
    counts = np.bincount(codes, minlength=top + 1)
    total = codes.size
    if counts[0] == 0 or counts[top] == 0:
        raise RecordError(
            f"the record holds {counts[0]} samples of code 0 and {counts[top]} of code {top}, "
            "so the sine does not overdrive both ends")

    # Fit the sine to the end codes
    low = math.cos(math.pi * counts[0] / total)
    high = math.cos(math.pi * counts[top] / total)
    if low + high <= 0:
        raise RecordError("the end codes hold over half the record, so the sine has no interior to read")
    amplitude = (top - 1) / (low + high)
    offset = (high + low * top) / (low + high)

    # Place the transitions through the arcsine distribution
    below = np.cumsum(counts)[:-1]
    transitions = offset - amplitude * np.cos(math.pi * below / total)

    # Read the interior codes
    lsb = (transitions[-1] - transitions[0]) / (top - 1)
    dnl = np.diff(transitions) / lsb - 1
    inl = np.cumsum(dnl)
    interior = np.arange(1, top)
    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return CodeDensity(interior, dnl, inl, float(abs(dnl[worst_dnl])), float(abs(inl[worst_inl])),
                       int(interior[worst_dnl]), int(interior[worst_inl]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="record of codes, headed 'samples N'")
    parser.add_argument("--bits", type=int, default=10)
    args = parser.parse_args(argv)
    try:
        density = code_density(read_codes(args.record), args.bits)
    except RecordError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"largest |DNL| at code {density.worst_dnl_code}, largest |INL| at code {density.worst_inl_code}")
    print(f"dnl_lsb = {density.dnl_lsb:.4f}")
    print(f"inl_lsb = {density.inl_lsb:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
