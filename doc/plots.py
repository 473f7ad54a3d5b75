#!/usr/bin/env python3
"""Datasheet plots from the records of a model run, make duty and the layout script."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from measure.code_records import read_codes  # noqa: E402
from measure.duty import predicted_uw  # noqa: E402
from measure.spectrum import sine_figures  # noqa: E402

DOC = ROOT / "doc"
SIZE = (6.0, 3.2)
DPI = 100


def spectrum_plot(run, label):
    codes, stimulus = read_codes(run / "sine_codes.txt", with_stimulus=True)
    figures = sine_figures(codes, stimulus)
    values = codes - codes.mean()
    power = np.abs(np.fft.rfft(values)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-30)
    frequency = np.arange(len(power)) / len(codes) * 1e3

    # draw the spectrum against its carrier
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(frequency[1:], power_db[1:], linewidth=0.6)
    axes.set_xlabel("frequency (kHz) at 1 MS/s")
    axes.set_ylabel("power (dB against the carrier)")
    axes.set_ylim(-130, 5)
    axes.set_title(f"Model, {label}: SNDR {figures.sndr_db:.1f} dB, SFDR {figures.sfdr_db:.1f} dB", fontsize=9)
    axes.grid(linewidth=0.3)
    return save(figure, "spectrum.png")


def linearity_plot(run, label):
    table = np.loadtxt(run / "linearity.txt", skiprows=1)
    if table.ndim != 2 or table.shape[1] != 3:
        raise SystemExit(f"{run / 'linearity.txt'} is not a table of code, DNL and INL")
    code, dnl, inl = table.T

    # draw DNL above INL
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(SIZE[0], SIZE[1] * 1.4), sharex=True)
    top.plot(code, dnl, linewidth=0.5)
    top.set_ylabel("DNL (LSB)")
    top.set_title(f"Model, {label}: DNL {np.abs(dnl).max():.2f} LSB, INL {np.abs(inl).max():.2f} LSB", fontsize=9)
    bottom.plot(code, inl, linewidth=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axes in (top, bottom):
        axes.grid(linewidth=0.3)
    return save(figure, "linearity.png")


def duty_plot(table_path):
    rows = np.loadtxt(table_path, delimiter=",", skiprows=2)
    fraction, _, simulated, summed, wake_pj, conversion_pj, sleep_uw = rows.T
    wake, conversion, sleep = wake_pj[0], conversion_pj[0], sleep_uw[0]

    # draw the sum of the parts and the simulated bursts of four conversions
    rate = np.logspace(-3, np.log10(fraction.max()), 200)
    curve = [predicted_uw(conversion, sleep, wake, 4 / one) for one in rate]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(rate * 100, curve, label="sum of the parts")
    axes.loglog(fraction * 100, simulated, "o", label="bursts simulated whole")
    axes.set_xlabel("average conversion rate (% of 1 MS/s), bursts of four")
    axes.set_ylabel("average power (uW)")
    axes.set_title("Transistors at tt, extracted core", fontsize=9)
    axes.grid(which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    return save(figure, "duty.png")


def layout_picture():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        raise SystemExit("PYTHON_EXE must name a Python with the klayout module")
    path = DOC / "comparator_layout.png"
    subprocess.run([python, str(ROOT / "layout" / "comparator.py"), str(path)], check=True)
    return path


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model_run", help="folder of one model run, with sine_codes.txt and linearity.txt")
    parser.add_argument("--label", required=True, help="corner and sample of that run, for the titles")
    parser.add_argument("--duty", default=str(DOC / "duty.csv"))
    args = parser.parse_args(argv)
    run = Path(args.model_run)
    for made in (spectrum_plot(run, args.label), linearity_plot(run, args.label), duty_plot(args.duty), layout_picture()):
        print(f"wrote {made.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
