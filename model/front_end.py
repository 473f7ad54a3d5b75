"""Front-end transient of the converter model."""

from dataclasses import dataclass, field

import numpy as np

from measure.records import RecordError, column, read_table

CLOCK = 1 / 14e6
TRACK = 2 * CLOCK
SHORT_HOLD = 60e-9
LOGIC_EDGE = 100e-12
INPUT_EDGE = 2e-9
COMMON_MODE = 0.45
BITS = range(8, -1, -1)

# The p input visits these droop levels while the n input takes 0.9 V less
DROOP_LEVELS = [0.9, 0.8, 0.45, 0.1, 0.0]
DROOP_WINDOW = 30e-9
DROOP_SETTLE = 10e-9
DROOP_GUARD = 2e-9
TAIL_SETTLE = 150e-9
READ_DELAY = CLOCK / 2
STEP_WINDOW = CLOCK / 2
RESET_RELEASE = 1e-9
RAMP_START = 20e-9
RAMP_LENGTH = 90e-9
RAMP_SKIP = 12e-9
RAMP_CORNERS = 19
RAMP_LEVELS = np.arange(0.05, 0.851, 0.05)
MAX_STEP = 20e-9
DAC_EDGE = 1e-9

PLATE_P = "v(xadc.topp)"
PLATE_N = "v(xadc.topn)"
PIN_P = "v(vinp)"
PIN_N = "v(vinn)"
SOURCE_P = "v(vinp_source)"
SOURCE_N = "v(vinn_source)"


@dataclass
class Source:
    """Piecewise-linear source of the stimulus, one level after another."""

    level: str
    points: list = field(default_factory=list)

    def move(self, time, level, edge):
        if level == self.level:
            return
        self.points += [(time, self.level), (time + edge, level)]
        self.level = level


@dataclass
class Schedule:
    """The stimulus of one front-end transient and the windows in which it is read."""

    sources: dict = field(default_factory=dict)
    holds: list = field(default_factory=list)
    droop: list = field(default_factory=list)
    steps: list = field(default_factory=list)
    ramp: tuple = ()
    stop: float = 0.0

    def source(self, name):
        return self.sources[name]

    def inputs(self, time, plus, minus):
        self.source("vinp").move(time, f"{plus:.6g}", INPUT_EDGE)
        self.source("vinn").move(time, f"{minus:.6g}", INPUT_EDGE)

    def logic(self, name, time, high):
        edge = LOGIC_EDGE if name == "sample" else DAC_EDGE
        self.source(name).move(time, "{dvdd}" if high else "0", edge)

    def stimulus(self):
        lines = ["* Front-end stimulus, written by model/front_end.py"]
        for name, one in self.sources.items():
            words = [f"{time:.6e} {level}" for time, level in one.points] or [f"0 {one.level}"]
            if one.points and one.points[0][0] > 0:
                words.insert(0, f"0 {one.points[0][1]}")
            lines.append(f"V{name} {name}_source 0 pwl(" + words[0])
            lines += [f"+ {word}" for word in words[1:]]
            lines[-1] += ")"
        lines.append(f".csparam front_end_stop={self.stop:.6e}")
        lines.append(f".csparam front_end_step={MAX_STEP:.6e}")
        return "\n".join(lines) + "\n"


def schedule():
    """Five samples at +0.9, -0.9, -0.45, +0.45 and 0 V, each tracked for two clocks.

    The first track ramps the input across the range for the tracking time constant. The
    holds at either end of the range step the input sides through DROOP_LEVELS with the
    plates at their sampled level and after the bit 8 move, and at +0.9 V after all nine
    a-halves have moved, for the droop rates. The hold at 0 V moves every half-bit once,
    each with the other direction's halves of the lower bits, for the bit steps.
    """
    plan = Schedule()
    plan.sources["sample"] = Source("{dvdd}")
    plan.sources["rst"] = Source("{dvdd}")
    plan.sources["vinp"] = Source(f"{COMMON_MODE}")
    plan.sources["vinn"] = Source(f"{COMMON_MODE}")
    for bit in BITS:
        plan.sources[f"up{bit}"] = Source("0")
        plan.sources[f"dn{bit}"] = Source("0")

    def track(start, plus, minus, ramp=False):
        plan.logic("sample", start, True)
        for bit in BITS:
            plan.logic(f"up{bit}", start, False)
            plan.logic(f"dn{bit}", start, False)
        if ramp:
            plan.inputs(start, minus, plus)
            plan.ramp = (start + RAMP_START, start + RAMP_START + RAMP_LENGTH)
            # Corners every few nanoseconds are breakpoints, so the ramp is read at each of them
            share = np.linspace(0, 1, RAMP_CORNERS)
            times = plan.ramp[0] + share * RAMP_LENGTH
            for name, first, last in (("vinp", minus, plus), ("vinn", plus, minus)):
                plan.source(name).points += [(when, f"{first + part * (last - first):.6g}") for when, part in zip(times, share)]
                plan.source(name).level = f"{last:.6g}"
        else:
            plan.inputs(start, plus, minus)
        edge = start + TRACK
        plan.logic("sample", edge, False)
        plan.holds.append((edge, plus, minus))
        return edge

    def droop_state(start, state, levels):
        # Wait for the tails of the last edge, so that only the leakage is left
        start += TAIL_SETTLE
        for level in levels:
            plan.inputs(start, level, 0.9 - level)
            plan.droop.append((start + DROOP_SETTLE, start + DROOP_WINDOW - DROOP_GUARD, state, level, 0.9 - level))
            start += DROOP_WINDOW
        return start

    # Open the comparator's reset first, as c1 does in a conversion. In LP mode with the
    # reset open, the node between the two halves of the pair's drain short has no DC path,
    # and at ss_cold some mismatch draws found no operating point there.
    plan.logic("rst", RESET_RELEASE, False)

    # charge the bootstrap capacitors in a first hold
    plan.logic("sample", 5e-9, False)

    # ramp across the range, then droop at +0.9 V: sampled, after bit 8 and after all a-halves
    edge = track(5e-9 + SHORT_HOLD, 0.9, 0.0, ramp=True)
    time = droop_state(edge, "high sampled", DROOP_LEVELS)
    plan.logic("dn8", time, True)
    time = droop_state(time, "high after one move", DROOP_LEVELS[::-1])
    for bit in range(7, -1, -1):
        plan.logic(f"dn{bit}", time, True)
    time = droop_state(time, "high after nine moves", DROOP_LEVELS)

    # droop at -0.9 V: sampled and after the bit 8 move
    edge = track(time, 0.0, 0.9)
    time = droop_state(edge, "low sampled", DROOP_LEVELS[::-1])
    plan.logic("up8", time, True)
    time = droop_state(time, "low after one move", DROOP_LEVELS)

    # held values at -0.45 and +0.45 V
    edge = track(time, 0.225, 0.675)
    edge = track(edge + SHORT_HOLD, 0.675, 0.225)

    # From a sample at 0 V, each half-bit moves together with the other direction's halves
    # of every lower bit, so that the plates end within an LSB of where they started, as in
    # a conversion. The charge that the comparator's input pair draws depends on the plate
    # difference alone, so it cancels between the two ends. A half-bit moved alone from 0 V
    # would carry that charge, which the lower bits do not return: on transistors bit 8
    # then read 0.2 to 0.55 of an LSB wider than a conversion moves it. Each set is read
    # half a clock after its move and released for half a clock before the next.
    edge = track(edge + SHORT_HOLD, COMMON_MODE, COMMON_MODE)
    time = edge + READ_DELAY
    for bit in BITS:
        for direction in ("dn", "up"):
            other = "up" if direction == "dn" else "dn"
            moved = [f"{direction}{bit}"] + [f"{other}{lower}" for lower in range(bit)]
            for name in moved:
                plan.logic(name, time, True)
            plan.steps.append((bit, direction, time - 1e-9, time + STEP_WINDOW))
            for name in moved:
                plan.logic(name, time + STEP_WINDOW + 1e-9, False)
            time += 2 * (STEP_WINDOW + 1e-9)
    plan.stop = time
    return plan


def half_bit_steps(sets):
    """Step of each half-bit alone, from the moves of the sets that the schedule moves together.

    The set of half-bit k in one direction holds the other direction's halves of bits k-1 to
    0 as well, so its move less theirs is its own step, solved from bit 0 upwards.
    """
    steps = {key: np.zeros(9) for key in sets}
    for bit in range(9):
        for side in "pn":
            for direction, other in (("dn", "up"), ("up", "dn")):
                lower = steps[f"step_{side}_{other}"][:bit].sum()
                steps[f"step_{side}_{direction}"][bit] = sets[f"step_{side}_{direction}"][bit] - lower
    return steps


def bit_step_errors(steps):
    """Error of each bit's differential step against its binary share, in LSB, for dn and up.

    The LSB of a direction is the sum of its nine steps over 511, as the array bench takes it.
    """
    moves = {"dn": np.asarray(steps["step_n_dn"]) - np.asarray(steps["step_p_dn"]),
             "up": np.asarray(steps["step_p_up"]) - np.asarray(steps["step_n_up"])}
    errors = {}
    for direction, move in moves.items():
        if move.shape != (9,) or np.any(move <= 0):
            raise RecordError(f"the {direction} bit steps are not nine positive moves: {move}")
        lsb = move.sum() / 511
        errors[direction] = move / lsb - 2.0 ** np.arange(9)
    return errors


def step_error_lsb(steps):
    """Largest |error| of a bit step against its binary share, in LSB, of either direction."""
    return max(float(np.max(np.abs(error))) for error in bit_step_errors(steps).values())


def read(path):
    table = read_table(path)
    names = [PLATE_P, PLATE_N, PIN_P, PIN_N, SOURCE_P, SOURCE_N]
    return column(table, "time"), {name: column(table, name) for name in names}


def value(time, wave, when):
    if not time[0] <= when <= time[-1]:
        raise RecordError(f"the front-end record ends at {time[-1]:.4g} s, before {when:.4g} s")
    return float(np.interp(when, time, wave))


def slope(time, wave, start, end):
    return (value(time, wave, end) - value(time, wave, start)) / (end - start)


def grid_place(levels, values):
    """Cell index and share within the cell of each value on a sorted grid, held at its ends."""
    index = np.clip(np.searchsorted(levels, values) - 1, 0, len(levels) - 2)
    share = np.clip((values - levels[index]) / (levels[index + 1] - levels[index]), 0.0, 1.0)
    return index, share


class DroopTable:
    """Droop rate of a plate, bilinear in the measured input-side and plate levels and held at the edges."""

    def __init__(self, inputs, plates, table):
        self.inputs = np.asarray(inputs, dtype=float)
        self.plates = np.asarray(plates, dtype=float)
        self.table = np.asarray(table, dtype=float)
        self.flat = self.table.ravel()

    def place(self, plate_level):
        """Row and share of each plate level, kept while the plate does not move."""
        row, share = grid_place(self.plates, np.atleast_1d(plate_level))
        return row * self.table.shape[1], share

    def rate(self, input_level, placed):
        start, row_share = placed
        column, column_share = grid_place(self.inputs, np.atleast_1d(input_level))
        low = start + column
        high = low + self.table.shape[1]
        below = self.flat[low] + column_share * (self.flat[low + 1] - self.flat[low])
        above = self.flat[high] + column_share * (self.flat[high + 1] - self.flat[high])
        return below + row_share * (above - below)


def droop_rate(inputs, plates, table, input_level, plate_level):
    table = DroopTable(inputs, plates, table)
    return table.rate(input_level, table.place(plate_level))


def analyse(path, plan):
    """Parameters of the front end from its transient record, as name: (value, unit)."""
    time, waves = read(path)
    found = {}
    sides = (("p", PLATE_P, PIN_P, SOURCE_P), ("n", PLATE_N, PIN_N, SOURCE_N))

    # droop rates by plate state and input-side level
    for index, (side, plate, _, _) in enumerate(sides):
        states = {}
        for start, end, state, *inputs in plan.droop:
            states.setdefault(state, []).append((inputs[index], value(time, waves[plate], start),
                                                 slope(time, waves[plate], start, end)))
        input_levels = sorted({row[0] for rows in states.values() for row in rows})
        plates, table = [], []
        for state, rows in states.items():
            rows.sort()
            if [row[0] for row in rows] != input_levels:
                raise RecordError(f"the droop state '{state}' misses an input level on the {side} plate")
            plates.append(np.mean([row[1] for row in rows]))
            table.append([row[2] for row in rows])
        order = np.argsort(plates)
        found[f"droop_inputs_{side}"] = (np.array(input_levels), "V")
        found[f"droop_plates_{side}"] = (np.array(plates)[order], "V")
        found[f"droop_rate_{side}"] = (np.array(table)[order], "V/s")

    # held values against the input, taken back to the edge by the droop rate
    for side, plate, pin, _ in sides:
        levels, errors = [], []
        for edge, _, _ in plan.holds:
            level = value(time, waves[pin], edge - 1e-9)
            held = value(time, waves[plate], edge + READ_DELAY)
            rate = droop_rate(found[f"droop_inputs_{side}"][0], found[f"droop_plates_{side}"][0],
                              found[f"droop_rate_{side}"][0], level, held)[0]
            levels.append(level)
            errors.append(held - rate * READ_DELAY - level)
        order = np.argsort(levels)
        found[f"held_levels_{side}"] = (np.array(levels)[order], "V")
        found[f"held_error_{side}"] = (np.array(errors)[order], "V")

    # tracking time constant and plate capacitance along the ramp
    # The first part of the ramp is left out, because the bootstrapped gate takes a few
    # nanoseconds to follow the change of slope; levels below it keep the first value read.
    start, end = plan.ramp
    inside = (time > start + RAMP_SKIP) & (time < end - 2e-9)
    if np.count_nonzero(inside) < 10:
        raise RecordError("the front-end record holds too few points on the input ramp")
    for side, plate, pin, source in sides:
        rate = np.gradient(waves[plate], time)[inside]
        tau = (waves[pin] - waves[plate])[inside] / rate
        level = waves[plate][inside]
        order = np.argsort(level)
        found[f"track_tau_{side}"] = (np.interp(RAMP_LEVELS, level[order], tau[order]), "s")
        current = (waves[source] - waves[pin])[inside] / 500
        found[f"plate_capacitance_{side}"] = (float(np.median(current / rate)), "F")
    found["track_levels"] = (RAMP_LEVELS.copy(), "V")

    # moves of each set on each plate, read half a clock after the move as its decision sees them
    sets = {key: np.zeros(9) for key in ("step_p_dn", "step_n_dn", "step_p_up", "step_n_up")}
    for bit, direction, before, after in plan.steps:
        for side, plate, _, _ in sides:
            sets[f"step_{side}_{direction}"][bit] = value(time, waves[plate], after) - value(time, waves[plate], before)
    steps = half_bit_steps(sets)
    for key, moved in steps.items():
        toward = -1 if key in ("step_p_dn", "step_n_up") else 1
        if np.any(toward * moved <= 0):
            raise RecordError(f"{key} holds a step that does not move its plate the way its half-bit drives it")
        found[key] = (moved, "V")
    for side in "pn":
        if np.any(found[f"track_tau_{side}"][0] <= 0) or found[f"plate_capacitance_{side}"][0] <= 0:
            raise RecordError(f"the ramp gave no positive time constant or capacitance on the {side} plate")
    return found
