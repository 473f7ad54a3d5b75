"""Code error of the adc_dc bench's record."""

import numpy as np
import pytest

from cases.records import LSB, ideal_code, write_record
from measure import dc_levels
from measure.records import RecordError, conversions, read_table

LEVELS = [-455.5, -325.5, -195.5, -65.5, 65.5, 195.5, 325.5, 455.5]


def inputs():
    return [(level + side) * LSB for level in LEVELS for side in (-0.25, 0.25)]


def test_ideal_converter_has_no_error():
    volts = inputs()
    error, fitted = dc_levels.code_error(volts, [ideal_code(v) for v in volts])
    assert fitted
    assert error == pytest.approx(0, abs=1e-9)


def test_one_wide_code_shows_its_step():
    volts = inputs()
    codes = [ideal_code(v) + (3 if v > 0.3 else 0) for v in volts]
    error, fitted = dc_levels.code_error(volts, codes)
    assert fitted
    assert 1.0 < error < 3.0


def test_half_gain_falls_back_to_the_ideal_line():
    volts = inputs()
    codes = [int(np.floor(v / LSB / 2)) + 512 for v in volts]
    error, fitted = dc_levels.code_error(volts, codes)
    assert not fitted
    assert error == pytest.approx(455.5 / 2, abs=1)


def test_swapped_input_sign_fails_the_fit():
    volts = inputs()
    codes = [ideal_code(-v) for v in volts]
    error, fitted = dc_levels.code_error(volts, codes)
    assert not fitted
    assert error > 800


def test_offset_within_limit_is_removed():
    volts = inputs()
    error, fitted = dc_levels.code_error(volts, [ideal_code(v) + 10 for v in volts])
    assert fitted
    assert error == pytest.approx(0, abs=1e-9)


def test_offset_beyond_limit_counts():
    volts = inputs()
    error, fitted = dc_levels.code_error(volts, [ideal_code(v) + 20 for v in volts])
    assert not fitted
    assert error == pytest.approx(20, abs=1e-9)


def test_ideal_converter_has_no_gain_error():
    volts = inputs()
    assert dc_levels.gain_error(volts, [ideal_code(v) for v in volts]) == pytest.approx(0, abs=2e-3)


def test_gain_three_percent_high_is_found():
    volts = inputs()
    codes = [int(np.floor(1.03 * v / LSB)) + 512 for v in volts]
    assert dc_levels.gain_error(volts, codes) == pytest.approx(0.03, abs=2e-3)


def test_gain_six_percent_low_keeps_its_sign():
    volts = inputs()
    codes = [int(np.floor(0.94 * v / LSB)) + 512 for v in volts]
    assert dc_levels.gain_error(volts, codes) == pytest.approx(-0.06, abs=2e-3)


def test_main_prints_the_gain_error(tmp_path, capsys):
    volts = inputs()
    codes = [int(np.floor(1.02 * v / LSB)) + 512 for v in volts]
    path = write_record(tmp_path / "codes.txt", volts, codes)
    assert dc_levels.main([str(path)]) == 0
    printed = capsys.readouterr().out
    value = float(printed.split("gain_error_pct = ")[1].split()[0])
    assert value == pytest.approx(2.0, abs=0.2)


def test_record_round_trip(tmp_path):
    volts = inputs()
    codes = [ideal_code(v) for v in volts]
    found = conversions(read_table(write_record(tmp_path / "codes.txt", volts, codes)))
    assert [one.code for one in found] == codes
    assert [one.input_v for one in found] == pytest.approx(volts)


def test_main_prints_the_figure(tmp_path, capsys):
    volts = inputs()
    path = write_record(tmp_path / "codes.txt", volts, [ideal_code(v) for v in volts])
    assert dc_levels.main([str(path)]) == 0
    assert "code_error_lsb = 0.0000" in capsys.readouterr().out


def test_missing_record_fails(tmp_path):
    assert dc_levels.main([str(tmp_path / "absent.txt")]) == 1


def test_empty_record_fails(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("")
    assert dc_levels.main([str(path)]) == 1


def test_truncated_record_fails(tmp_path):
    volts = inputs()
    path = write_record(tmp_path / "codes.txt", volts, [ideal_code(v) for v in volts])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert dc_levels.main([str(path)]) == 1


def test_garbled_record_fails(tmp_path):
    volts = inputs()
    path = write_record(tmp_path / "codes.txt", volts, [ideal_code(v) for v in volts])
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RecordError):
        read_table(path)
    assert dc_levels.main([str(path)]) == 1
