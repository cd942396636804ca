"""tia_fwd post: the largest forward bias of any body-driven p+/n-well junction."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import MeasError, emit, find_plot, read_raw, run_dir, worst  # noqa: E402

T = "xtop.xtop."
B = "xtop.xtop.xbias."
# (name, p+ node, n-well node). The drawn core's wells are its ports in and in_r, and posts read
# only its ports and labelled nets. MA's drain and MB's source (xa) sit below vdd, so their
# junctions never lead MA's source junction and are left out. The bias cell's replica stack,
# a schematic, has both wells on wl.
JUNCTIONS = [
    ("tia_ma_source", "vdd", "in"), ("tia_mb_drain", "out", "in"),
    ("replica_ma_source", "vdd", T + "in_r"), ("replica_mb_drain", "ref", T + "in_r"),
    ("bias_ma_source", "vdd", B + "wl"), ("bias_ma_drain", B + "xab", B + "wl"),
    ("bias_mb_source", B + "xab", B + "wl"), ("bias_mb_drain", T + "vbp", B + "wl"),
]


def node(plot, name):
    key = f"v({name})"
    if key not in plot:
        raise MeasError(f"{plot.name} has no vector {key}")
    return plot[key].real


def main():
    runs = {
        "dc_3ua": find_plot(read_raw(os.path.join(run_dir(), "fwd_dc0.raw")), "Operating"),
        "dc_33ua": find_plot(read_raw(os.path.join(run_dir(), "fwd_dc30.raw")), "Operating"),
        "pulse": find_plot(read_raw(os.path.join(run_dir(), "fwd_tran.raw")), "Transient"),
    }
    values = {}
    for run, plot in runs.items():
        for name, p, n in JUNCTIONS:
            values[f"{name}@{run}"] = float(np.max(node(plot, p) - node(plot, n)))
    key, v = worst(values, higher_is_worse=True)
    print(f"worst junction: {key}")
    emit("vfwd_rest_v", max(values[f"{n}@dc_3ua"] for n, _, _ in JUNCTIONS))
    emit("vfwd_v", v)


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"tia_fwd: {e}")
