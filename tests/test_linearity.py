"""DNL and INL from code histograms."""

import pytest

from cases.sine_records import histogram_record, widened
from conftest import run_module
from measure import linearity
from measure.code_records import write_codes
from measure.records import RecordError


def dnl_of(density, code):
    return density.dnl[code - 1]


def inl_of(density, code):
    return density.inl[code - 1]


def test_ideal_histogram_is_flat():
    density = linearity.code_density(histogram_record())
    print(f"ideal: dnl {density.dnl_lsb:.4f} LSB, inl {density.inl_lsb:.4f} LSB")
    assert len(density.dnl) == len(density.inl) == 1022
    assert density.dnl_lsb < 0.01
    assert density.inl_lsb < 0.01


@pytest.mark.parametrize("code", [20, 300, 511, 1000])
def test_one_wide_code_and_its_neighbour(code):
    density = linearity.code_density(histogram_record({code: 0.5}))
    print(f"code {code} widened by 0.5 LSB: dnl {dnl_of(density, code):+.4f}, next {dnl_of(density, code + 1):+.4f}")
    assert dnl_of(density, code) == pytest.approx(0.5, abs=0.05)
    assert dnl_of(density, code + 1) == pytest.approx(-0.5, abs=0.05)
    assert inl_of(density, code) == pytest.approx(0.5, abs=0.05)
    assert inl_of(density, code + 1) == pytest.approx(0, abs=0.05)
    assert density.dnl_lsb == pytest.approx(0.5, abs=0.05)
    assert density.worst_dnl_code in (code, code + 1)


@pytest.mark.parametrize("first, second", [
    ((300, 0.6), (700, -0.4)),
    ((300, 0.4), (700, -0.6)),
    ((300, -0.6), (700, 0.4)),
    ((300, -0.4), (700, 0.6)),
])
def test_worst_of_a_wide_and_a_narrow_code(first, second):
    density = linearity.code_density(histogram_record({**widened(*first), **widened(*second)}))
    larger = max(first, second, key=lambda plant: abs(plant[1]))
    print(f"plants {first} {second}: dnl {density.dnl_lsb:.4f} at code {density.worst_dnl_code}")
    for code, size in (first, second):
        assert dnl_of(density, code) == pytest.approx(size, abs=0.05)
        assert dnl_of(density, code - 1) == pytest.approx(-size / 2, abs=0.05)
        assert dnl_of(density, code + 1) == pytest.approx(-size / 2, abs=0.05)
        assert inl_of(density, code) == pytest.approx(size / 2, abs=0.05)
    assert density.dnl_lsb == pytest.approx(abs(larger[1]), abs=0.05)
    assert density.inl_lsb == pytest.approx(abs(larger[1]) / 2, abs=0.05)
    assert density.worst_dnl_code == larger[0]


def test_missing_code_reads_minus_one():
    density = linearity.code_density(histogram_record({400: -1.0}))
    assert dnl_of(density, 400) == pytest.approx(-1, abs=0.01)
    assert dnl_of(density, 401) == pytest.approx(1, abs=0.05)


@pytest.mark.parametrize("overdrive", [0.98, 0.995])
def test_sine_inside_the_range_is_caught(overdrive):
    with pytest.raises(RecordError, match="does not overdrive both ends"):
        linearity.code_density(histogram_record(overdrive=overdrive))


def test_sine_off_centre_is_caught():
    codes = histogram_record()
    with pytest.raises(RecordError, match="does not overdrive both ends"):
        linearity.code_density(codes.clip(0, 1022))


def test_truncated_and_empty_records_are_caught():
    codes = histogram_record()
    with pytest.raises(RecordError, match="not a power of two"):
        linearity.code_density(codes[:-100])
    with pytest.raises(RecordError, match="no codes"):
        linearity.code_density([])


def test_command_prints_the_figures(tmp_path, capsys):
    path = write_codes(tmp_path / "histogram.txt", histogram_record({300: 0.5}))
    assert linearity.main([str(path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert float(printed.split("dnl_lsb = ")[1].split()[0]) == pytest.approx(0.5, abs=0.05)
    assert float(printed.split("inl_lsb = ")[1].split()[0]) == pytest.approx(0.5, abs=0.05)


@pytest.mark.parametrize("cut", ["drop lines", "empty", "count off by one", "garbled"])
def test_command_fails_on_a_bad_file(cut, tmp_path):
    path = write_codes(tmp_path / "histogram.txt", histogram_record()[:4096 * 4])
    lines = path.read_text().splitlines()
    cuts = {
        "drop lines": lines[:5000],
        "empty": [],
        "count off by one": ["samples 16385"] + lines[1:],
        "garbled": lines[:100] + ["5x2"] + lines[101:],
    }
    path.write_text("".join(line + "\n" for line in cuts[cut]))
    run = run_module("measure.linearity", path)
    print(f"{cut}: exit {run.returncode}, {run.stderr.strip()}")
    assert run.returncode != 0
    assert run.stderr.startswith("linearity: ")
    assert "dnl_lsb" not in run.stdout
