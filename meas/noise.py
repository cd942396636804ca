"""tia_noise post: input-referred noise current of out - ref, its band and its main contributors."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import (MeasError, band_max, emit, find_plot, integrated_noise, read_raw,  # noqa: E402
                         run_dir, spot_noise)

F0 = 1e6
BAND = (100e3, 10e6)
RMS_BAND = (10e3, 10e6)
SPOTS = {"in_10k_pa": 10e3, "in_100k_pa": 100e3, "in_10m_pa": 10e6}


def contributions(plot, f0):
    """Input-referred noise at f0 and each device's share of it, both in A/rtHz.

    A device whose output noise is zero over the whole sweep (a shorted dummy, say) contributes
    zero; one that is zero at some frequencies only is an error, like any other bad density."""
    f = plot.scale.real
    if "inoise_spectrum" not in plot or "onoise_spectrum" not in plot:
        raise MeasError("the spectral plot has no inoise_spectrum or onoise_spectrum")
    i_in = spot_noise(f, plot["inoise_spectrum"].real, f0)
    gain = i_in / spot_noise(f, plot["onoise_spectrum"].real, f0)
    # totals of each device are onoise_<device>; its sub-sources carry a further _suffix
    keys = [n[len("onoise_"):] for n in plot.names
            if n.startswith("onoise_") and n != "onoise_spectrum"]
    devices = {}
    for dev in keys:
        if any(dev.startswith(other + "_") for other in keys if other != dev):
            continue
        density = plot["onoise_" + dev].real
        devices[dev] = 0.0 if not np.any(density) else spot_noise(f, density, f0) * gain
    if not devices:
        raise MeasError("no device contributions in the spectral plot (was pts_per_summary set?)")
    return i_in, devices


def main():
    plot = find_plot(read_raw(os.path.join(run_dir(), "noise.raw")), "Noise Spectral")
    f = plot.scale.real
    i_in, devices = contributions(plot, F0)
    total_rss = float(np.sqrt(sum(v * v for v in devices.values())))
    emit("in_pa", i_in * 1e12)
    emit("contrib_rss_pa", total_rss * 1e12)
    density = plot["inoise_spectrum"].real
    for name, f0 in SPOTS.items():
        emit(name, spot_noise(f, density, f0) * 1e12)
    emit("in_band_pa", band_max(f, density, *BAND) * 1e12)
    emit("in_rms_na", integrated_noise(f, density, *RMS_BAND) * 1e9)
    alone = find_plot(read_raw(os.path.join(run_dir(), "noise_out.raw")), "Noise Spectral")
    for name, f0 in (("out_100k_pa", 100e3), ("out_1m_pa", F0)):
        emit(name, spot_noise(alone.scale.real, alone["inoise_spectrum"].real, f0) * 1e12)
    for label, f0, count in (("", F0, 5), ("100k_", BAND[0], 3)):
        ranked = sorted(contributions(plot, f0)[1].items(), key=lambda kv: (-kv[1], kv[0]))[:count]
        for k, (dev, v) in enumerate(ranked, 1):
            print(f"contributor {label}{k}: {dev}")
            emit(f"contrib_{label}{k}_pa", v * 1e12)

if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"tia_noise: {e}")
