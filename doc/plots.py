#!/usr/bin/env python3
"""Plots of the datasheet, from the runs' own outputs (make plots)."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "meas"))
from dac_sweep import read_sweep  # noqa: E402
from poplar_meas import find_plot, read_raw  # noqa: E402

CORNERS = ["typ", "slow", "fast"]
STYLE = {"typ": "k-", "slow": "b--", "fast": "r-."}


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(ROOT, "doc", name), dpi=90)
    plt.close(figure)


def transimpedance(run):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        plot = find_plot(read_raw(os.path.join(run, "spec/tia_ac", corner, "tia_ac.raw")), "AC")
        axes.semilogx(plot.scale.real, 20 * np.log10(np.abs(plot["v(out)"])), STYLE[corner], label=corner)
    axes.set(xlabel="frequency (Hz)", ylabel="transimpedance (dBOhm)", xlim=(1e4, 1e9), ylim=(40, 90))
    axes.axhline(80, color="grey", lw=0.5)
    axes.grid(True, which="both", lw=0.3)
    axes.legend()
    save(figure, "transimpedance.png")


def noise(run):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        plot = find_plot(read_raw(os.path.join(run, "spec/tia_noise", corner, "noise.raw")), "Noise Spectral")
        axes.loglog(plot.scale.real, 1e12 * plot["inoise_spectrum"].real, STYLE[corner], label=corner)
    axes.set(xlabel="frequency (Hz)", ylabel="input noise (pA/rtHz)")
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.ScalarFormatter())
    axes.grid(True, which="both", lw=0.3)
    axes.legend()
    save(figure, "noise.png")


def calibration(run):
    plot = find_plot(read_raw(os.path.join(run, "spec/chain/typ/chain.raw")), "Transient")
    t = 1e6 * plot.scale.real
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t, plot["v(out)"].real, "k-", label="out")
    top.plot(t, plot["v(ref)"].real, "b--", label="ref")
    top.set(ylabel="V")
    top.legend(loc="lower left")
    top.grid(True, lw=0.3)
    for name, offset in [("v(rst_n)", 0), ("v(done)", 1.5)]:
        level = plot[name].real / np.max(plot["v(vdd)"].real)
        bottom.plot(t, level + offset, "k-")
        bottom.text(0.05, offset + 0.3, name[2:-1])
    bottom.set(xlabel="time (us)", yticks=[])
    save(figure, "calibration.png")


def dac(records):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        path = os.path.join(records, "linearity", f"dac_sweep.{corner}", "spec/dac_sweep", corner, "dac_sweep.txt")
        axes.plot(np.arange(64), read_sweep(path), STYLE[corner], label=corner)
    axes.axhline(0, color="grey", lw=0.5)
    axes.set(xlabel="code", ylabel="net current sunk from in (uA)")
    axes.grid(True, lw=0.3)
    axes.legend()
    save(figure, "dac.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/poplar", help="a signoff run's folder")
    parser.add_argument("--records", default="build/record", help="the records' folder")
    args = parser.parse_args()
    transimpedance(args.run)
    noise(args.run)
    calibration(args.run)
    dac(args.records)


if __name__ == "__main__":
    main()
