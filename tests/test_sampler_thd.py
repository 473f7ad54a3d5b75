"""Tracking distortion from the sampler_thd bench's held samples."""

import math

import numpy as np
import pytest

from measure import sampler_thd
from measure.records import RecordError

PHASES = 2 * np.pi * 3 * np.arange(16) / 16 + 0.3


def held_record(path, values):
    lines = ["sample held_mv"] + [f"{index} {value:.6f}" for index, value in enumerate(values, start=1)]
    path.write_text("\n".join(lines) + "\n")
    return path


def sine_with(levels_db):
    values = 850 * np.sin(PHASES)
    for harmonic, level in levels_db.items():
        values = values + 850 * 10 ** (level / 20) * np.sin(harmonic * PHASES + 0.7)
    return values


def test_third_harmonic_known_answer(tmp_path, capsys):
    path = held_record(tmp_path / "held.txt", sine_with({3: -70}))
    assert sampler_thd.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "harmonic 3: -70.0 dB" in out
    assert "thd_db = -70.00" in out


def test_harmonics_add_in_power():
    levels, total = sampler_thd.harmonics_db(sine_with({3: -70, 5: -76}))
    assert levels[3] == pytest.approx(-70, abs=0.02)
    assert levels[5] == pytest.approx(-76, abs=0.02)
    assert total == pytest.approx(10 * math.log10(10**-7 + 10**-7.6), abs=0.02)


def test_folded_harmonics_are_counted():
    levels, total = sampler_thd.harmonics_db(sine_with({7: -68}))
    assert sampler_thd.harmonic_bin(7, 3, 16) == 5
    assert levels[7] == pytest.approx(-68, abs=0.02)
    assert total == pytest.approx(-68, abs=0.02)


def test_offset_is_not_distortion():
    _, total = sampler_thd.harmonics_db(sine_with({3: -80}) + 200)
    assert total == pytest.approx(-80, abs=0.05)


def test_missing_record_fails(tmp_path):
    assert sampler_thd.main([str(tmp_path / "absent.txt")]) == 1


def test_short_record_fails(tmp_path):
    path = held_record(tmp_path / "held.txt", sine_with({})[:15])
    assert sampler_thd.main([str(path)]) == 1


@pytest.mark.parametrize("bad", ["9 nan", "9 0.5 0.5", "9 -", "10 0.5"])
def test_garbled_line_fails(tmp_path, bad):
    path = held_record(tmp_path / "held.txt", sine_with({}))
    lines = path.read_text().splitlines()
    lines[9] = bad
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        sampler_thd.read_held(path)


def test_missing_header_fails(tmp_path):
    path = held_record(tmp_path / "held.txt", sine_with({}))
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert sampler_thd.main([str(path)]) == 1


def test_record_without_its_fundamental_fails():
    with pytest.raises(RecordError):
        sampler_thd.harmonics_db(850 * np.sin(2 * PHASES))
