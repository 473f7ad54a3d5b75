"""Crossing table from signoff's row lines."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings_report  # noqa: E402

LINES = {
    "ss_hot": [
        "row sampler_on_resistance, met on the schematic: 143.414 ohm (at most 200) at ss_hot",
        "row hold_droop, missed on the schematic: 1.7695 LSB (at most 0.25) at ss_hot",
    ],
    "ff_hot_low": [
        "row sampler_on_resistance, met on the schematic: 118.45 ohm (at most 200) at ff_hot_low",
        "row hold_droop, met on the schematic: 0.0349 LSB (at most 0.25) at ff_hot_low",
    ],
}

EXTRACTED = {
    "ss_hot": ["row comparator_delay, missed: 26.71 ns (at most 25) at ss_hot"],
    "tt": ["row comparator_delay, met: 15.5 ns (at most 25) at tt"],
}


def write_logs(folder, lines=LINES):
    paths = []
    for corner, rows in lines.items():
        path = folder / f"{corner}.log"
        path.write_text("sampler " + corner + ": ron_ohm=1\n" + "\n".join(rows) + "\nNot a sign-off.\n")
        paths.append(path)
    return paths


def test_each_crossing_gets_its_own_value_and_verdict(tmp_path):
    text = crossings_report.table(write_logs(tmp_path))
    assert "     - ss_hot\n     - ff_hot_low" in text
    droop = text.split("   * - hold_droop\n")[1]
    assert droop.startswith("     - at most 0.25 LSB\n     - 1.7695 (missed, schematic)\n     - 0.0349 (met, schematic)")


def test_row_on_drawn_blocks_reads_without_a_netlist(tmp_path):
    text = crossings_report.table(write_logs(tmp_path, EXTRACTED))
    assert "     - 26.71 (missed, drawn blocks extracted)\n     - 15.5 (met, drawn blocks extracted)" in text


def test_unmeasured_row_is_shown_as_such(tmp_path):
    lines = dict(EXTRACTED, tt=["row comparator_delay, not measured: 1 of 1 runs gave no value"])
    text = crossings_report.table(write_logs(tmp_path, lines))
    assert "     - at most 25 ns\n     - 26.71 (missed, drawn blocks extracted)\n     - none (not measured, see the log)" in text


def test_garbled_row_line_fails(tmp_path):
    lines = dict(LINES, ss_hot=["row hold_droop, met on the schematic 1.7 LSB at ss_hot"])
    with pytest.raises(crossings_report.ReportError):
        crossings_report.table(write_logs(tmp_path, lines))


def test_crossing_without_rows_fails(tmp_path):
    lines = dict(LINES, ss_hot=["ngspice stopped: timestep too small"])
    assert crossings_report.main([str(path) for path in write_logs(tmp_path, lines)] + ["--output", str(tmp_path / "t.rst")]) == 1


def test_missing_log_fails(tmp_path):
    assert crossings_report.main([str(tmp_path / "absent.log"), "--output", str(tmp_path / "t.rst")]) == 1


def test_crossing_that_lacks_a_row_fails(tmp_path):
    lines = dict(LINES, ff_hot_low=LINES["ff_hot_low"][:1])
    with pytest.raises(crossings_report.ReportError):
        crossings_report.table(write_logs(tmp_path, lines))


def test_bench_at_one_crossing_reads_not_run_elsewhere(tmp_path):
    logs = write_logs(tmp_path)
    extra = tmp_path / "ss_hot_adc_dc.log"
    extra.write_text("row conversion, met: 0.21 LSB (at most 1) at ss_hot\n")
    text = crossings_report.table(logs, [extra])
    print(text)
    block = text.split("* - conversion")[1]
    assert "0.21 (met, drawn blocks extracted)" in block
    assert block.count("not run") == 1


def test_bench_at_an_unknown_crossing_fails(tmp_path):
    extra = tmp_path / "tt_adc_dc.log"
    extra.write_text("row conversion, met: 0.21 LSB (at most 1) at tt\n")
    with pytest.raises(crossings_report.ReportError):
        crossings_report.table(write_logs(tmp_path), [extra])


def test_bench_repeating_a_row_fails(tmp_path):
    extra = tmp_path / "ss_hot_again.log"
    extra.write_text("row hold_droop, met on the schematic: 0.1 LSB (at most 0.25) at ss_hot\n")
    with pytest.raises(crossings_report.ReportError):
        crossings_report.table(write_logs(tmp_path), [extra])
