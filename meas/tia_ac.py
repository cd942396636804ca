"""tia_ac post: the -3 dB bandwidth of out/i_pd, referred to its 100 kHz value, at rest and at full scale."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import MeasError, bandwidth, emit, find_plot, read_raw, run_dir  # noqa: E402


def main():
    ac = find_plot(read_raw(os.path.join(run_dir(), "tia_ac.raw")), "AC")
    f = ac.scale.real
    emit("bw_mhz", bandwidth(f, ac["v(out)"], 100e3) / 1e6)
    full = find_plot(read_raw(os.path.join(run_dir(), "tia_ac_fs.raw")), "AC")
    emit("bw_fs_mhz", bandwidth(full.scale.real, full["v(out)"], 100e3) / 1e6)


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"tia_ac: {e}")
