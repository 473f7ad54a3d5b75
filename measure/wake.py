"""Wake-up time from power-down release to the first settled code."""

import argparse
import sys

import numpy as np

from measure.records import RecordError, column, conversions, edges, read_table

SETTLED_LSB = 2


def wake_times(releases, sleeps, presented):
    """For each release, the time to the first code within 2 LSB of the last code before the next sleep.

    presented holds (time, code) pairs. A window needs at least two codes to know its settled value.
    """
    times = []
    for number, release in enumerate(releases):
        ends = [sleep for sleep in sleeps if sleep > release]
        end = ends[0] if ends else float("inf")
        window = [(time, code) for time, code in presented if release < time < end]
        if len(window) < 2:
            raise RecordError(f"release {number} at {release * 1e9:.1f} ns is followed by {len(window)} codes, too few to settle")
        settled = window[-1][1]
        first = next(time for time, code in window if abs(code - settled) <= SETTLED_LSB)
        times.append(first - release)
    return times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="wrdata file of the wake bench")
    parser.add_argument("--releases", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        table = read_table(args.record)
        time, pd = column(table, "time"), column(table, "v(pd)")
        threshold = 0.5 * float(np.max(pd))
        releases = edges(time, pd, threshold, rising=False)
        sleeps = edges(time, pd, threshold, rising=True)
        if len(releases) != args.releases:
            raise RecordError(f"{len(releases)} releases found, not {args.releases}")
        presented = [(one.valid_at, one.code) for one in conversions(table)]
        for one_time, code in presented:
            print(f"code {code:4d} presented at {one_time * 1e9:8.1f} ns")
        times = wake_times(releases, sleeps, presented)
    except RecordError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for number, value in enumerate(times):
        print(f"release {number}: first settled code after {value * 1e6:.4f} us")
    print(f"wake_us = {max(times) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
