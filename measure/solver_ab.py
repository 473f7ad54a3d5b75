"""Solver setting against the reference on one whole-converter record."""

import argparse
import sys
from dataclasses import dataclass

import numpy as np

from measure.records import RecordError, conversions, read_table, strobe_plates

LSB = 1.8 / 1024
LIMIT_LSB = 0.05


@dataclass
class Comparison:
    conversions: int
    code_lsb: int
    strobes: int
    plates_lsb: float

    def within(self, limit=LIMIT_LSB):
        return self.code_lsb <= limit and self.plates_lsb <= limit


def compare(reference, candidate):
    """Largest code difference and largest change of the plate difference before a strobe, in LSB."""
    codes = [np.array([one.code for one in conversions(table)]) for table in (reference, candidate)]
    if codes[0].size == 0 or codes[0].size != codes[1].size:
        raise RecordError(f"{codes[0].size} reference codes against {codes[1].size} candidate codes")
    strobes = [strobe_plates(table) for table in (reference, candidate)]
    (times, plates), (other_times, other_plates) = strobes
    if times.size != other_times.size:
        raise RecordError(f"{times.size} reference strobes against {other_times.size} candidate strobes")
    if np.max(np.abs(times - other_times)) > 1e-9:
        raise RecordError("the strobes of the two records are more than 1 ns apart")
    code_lsb = int(np.max(np.abs(codes[0] - codes[1])))
    plates_lsb = float(np.max(np.abs(plates - other_plates)) / LSB)
    return Comparison(codes[0].size, code_lsb, times.size, plates_lsb)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", help="record of the run at the reference setting")
    parser.add_argument("candidate", help="record of the same deck at the setting under test")
    args = parser.parse_args(argv)
    try:
        result = compare(read_table(args.reference), read_table(args.candidate))
    except RecordError as error:
        print(f"solver_ab: {error}", file=sys.stderr)
        return 2
    print(f"{result.conversions} conversions, largest code difference {result.code_lsb} LSB")
    print(f"{result.strobes} strobes, largest change of the plate difference {result.plates_lsb:.4f} LSB")
    print("within" if result.within() else "outside", f"{LIMIT_LSB} LSB of the reference")
    return 0 if result.within() else 1


if __name__ == "__main__":
    sys.exit(main())
