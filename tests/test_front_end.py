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
