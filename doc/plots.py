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
from poplar_meas import find_plot, integrated_noise, read_raw, window_mean  # noqa: E402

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
        f, density = plot.scale.real, plot["inoise_spectrum"].real
        rms = integrated_noise(f, density, 10e3, 10e6)
        axes.loglog(f, 1e12 * density, STYLE[corner], label=f"{corner}, {1e9 * rms:.1f} nA rms 10 kHz-10 MHz")
    axes.axhline(5, color="grey", lw=0.5)
    axes.axvspan(100e3, 10e6, color="grey", alpha=0.08)
    axes.set(xlabel="frequency (Hz)", ylabel="input noise of out - ref (pA/rtHz)", xlim=(1e3, 30e6))
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8)
    save(figure, "noise.png")


def pulse(run):
    figure, (whole, tail) = plt.subplots(1, 2, figsize=(7.5, 3.4))
    for corner in CORNERS:
        plot = find_plot(read_raw(os.path.join(run, "spec/tia_pulse", corner, "pulse.raw")), "Transient")
        t, out = plot.scale.real, plot["v(out)"].real
        before = window_mean(t, out, 1.5e-6, 2e-6)
        whole.plot(1e6 * t, out, STYLE[corner], label=corner)
        after = t >= 41.5e-6
        tail.plot(1e6 * (t[after] - 42.005e-6), 1e3 * (out[after] - before), STYLE[corner], label=corner)
    whole.set(xlabel="time (us)", ylabel="out (V)")
    tail.set(xlabel="time after the pulse (us)", ylabel="out - level before (mV)", ylim=(-10, 10), xlim=(-0.5, 8))
    for level in (-2.5, 2.5):
        tail.axhline(level, color="grey", lw=0.5)
    tail.axvline(1, color="grey", lw=0.5)
    for axes in (whole, tail):
        axes.grid(True, lw=0.3)
    whole.legend(fontsize=8)
    save(figure, "pulse.png")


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


def supply(run):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        for cpd, width in (("0.5p", 0.6), ("3p", 1.4)):
            folder = os.path.join(run, "spec/supply", f"{corner}_cpd_{cpd}")
            plot = find_plot(read_raw(os.path.join(folder, "supply_vdd.raw")), "AC")
            rejection = -20 * np.log10(np.abs(plot["v(out)"] - plot["v(ref)"]))
            axes.semilogx(plot.scale.real, rejection, STYLE[corner], lw=width, label=f"{corner}, {cpd[:-1]} pF")
    plot = find_plot(read_raw(os.path.join(run, "spec/supply/typ_cpd_2p/supply_quiet.raw")), "AC")
    axes.semilogx(plot.scale.real, -20 * np.log10(np.abs(plot["v(out)"] - plot["v(ref)"])), "g:",
                  label="typ, 2 pF, cathode held still")
    axes.plot([1e3, 100e3], [30, 30], color="grey", lw=0.8)
    axes.plot([10e6], [12], "o", color="grey")
    axes.set(xlabel="frequency (Hz)", ylabel="rejection of vdd by out - ref (dB)", xlim=(1e3, 30e6))
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "supply.png")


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
    pulse(args.run)
    calibration(args.run)
    supply(args.run)
    dac(args.records)


if __name__ == "__main__":
    main()
