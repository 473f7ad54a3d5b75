"""Stimulus and droop table of the model's front-end deck."""

import numpy as np
import pytest

from model import front_end


def test_stimulus_times_increase():
    plan = front_end.schedule()
    print(f"checking {len(plan.sources)} sources of a {plan.stop * 1e9:.0f} ns front-end transient")
    for name, source in plan.sources.items():
        times = [time for time, _ in source.points]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), name
        assert times[-1] < plan.stop, name


def test_windows_lie_in_their_holds():
    plan = front_end.schedule()
    edges = [edge for edge, _, _ in plan.holds]
    print(f"checking {len(plan.droop)} droop windows and {len(plan.steps)} steps against {len(edges)} holds")
    sample = plan.sources["sample"].points
    for start, end, *_ in plan.droop:
        assert start < end
        assert any(edge < start for edge in edges)
    assert len(plan.steps) == 18
    assert sample[-1][0] < plan.steps[0][2]


def test_droop_table_is_bilinear_and_held_at_its_edges():
    inputs = np.array([0.0, 0.1, 0.45, 0.8, 0.9])
    plates = np.array([0.0, 0.22, 0.46, 0.68, 0.9])
    table = 3 * plates[:, None] + 7 * inputs[None, :] + 5 * plates[:, None] * inputs[None, :]
    rng = np.random.default_rng(3)
    input_level, plate_level = rng.uniform(-0.1, 1.0, 500), rng.uniform(-0.1, 1.0, 500)
    print("comparing the droop table with a bilinear surface at 500 random points")
    rate = front_end.droop_rate(inputs, plates, table, input_level, plate_level)
    x, y = np.clip(input_level, 0, 0.9), np.clip(plate_level, 0, 0.9)
    assert rate == pytest.approx(3 * y + 7 * x + 5 * x * y, abs=1e-12)


def test_half_bit_steps_are_solved_from_the_sets():
    # unequal half-bit steps on each plate and direction, with a bit 8 that is 0.5 LSB wide
    units = 2.0 ** np.arange(9) * 1.7e-3
    truth = {"step_p_dn": -units * 1.001, "step_p_up": units * 0.998, "step_n_dn": units * 1.003, "step_n_up": -units * 0.997}
    truth["step_p_dn"][8] -= 0.5 * 1.7e-3
    sets = {}
    for side in "pn":
        for direction, other in (("dn", "up"), ("up", "dn")):
            own, lower = truth[f"step_{side}_{direction}"], truth[f"step_{side}_{other}"]
            sets[f"step_{side}_{direction}"] = np.array([own[bit] + lower[:bit].sum() for bit in range(9)])
    print("solving the half-bit steps from the moves of the sets, bit 8 of the p plate 0.5 LSB wide")
    solved = front_end.half_bit_steps(sets)
    for key, steps in truth.items():
        assert solved[key] == pytest.approx(steps, abs=1e-12), key
    # the set of bit 8 alone ends within a few LSB of its start, not 440 mV away
    assert abs(sets["step_p_dn"][8]) < 5 * 1.7e-3


def test_step_error_of_binary_steps_is_zero_and_a_wide_bit_shows():
    units = 2.0 ** np.arange(9) * 0.9 / 1024
    steps = {"step_p_dn": -units, "step_n_dn": units.copy(), "step_p_up": units.copy(), "step_n_up": -units}
    print("reading the step error of binary steps, then of bit 8 half an LSB wide")
    assert front_end.step_error_lsb(steps) == pytest.approx(0.0, abs=1e-12)

    # half a differential LSB more on bit 8's dn step, all of it on the n plate; the
    # direction's LSB grows by 0.5/511 with it
    steps["step_n_dn"] = units.copy()
    steps["step_n_dn"][8] += 0.9 / 1024
    errors = front_end.bit_step_errors(steps)
    assert errors["dn"][8] == pytest.approx(256.5 * 511 / 511.5 - 256, abs=1e-9)
    assert np.max(np.abs(errors["up"])) == pytest.approx(0.0, abs=1e-12)
    assert front_end.step_error_lsb(steps) == pytest.approx(256.5 * 511 / 511.5 - 256, abs=1e-9)


def test_step_error_refuses_a_step_the_wrong_way():
    units = 2.0 ** np.arange(9) * 0.9 / 1024
    steps = {"step_p_dn": -units, "step_n_dn": units.copy(), "step_p_up": units.copy(), "step_n_up": -units}
    steps["step_p_up"] = -units
    steps["step_n_up"] = units.copy()
    with pytest.raises(front_end.RecordError):
        front_end.step_error_lsb(steps)
