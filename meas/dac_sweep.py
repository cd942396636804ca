"""dac_sweep post: the DAC's transfer, its step sizes and its linearity."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import MeasError, emit, run_dir  # noqa: E402

CODES = 64


def linearity(isink):
    """LSB, largest |DNL| and |INL| (in LSB, against the line through the end points)."""
    isink = np.asarray(isink, dtype=float)
    if isink.shape != (CODES,) or not np.all(np.isfinite(isink)):
        raise MeasError(f"expected {CODES} finite currents, got {isink.size}")
    lsb = (isink[-1] - isink[0]) / (CODES - 1)
    if lsb <= 0:
        raise MeasError("the transfer does not rise from code 0 to code 63")
    dnl = np.diff(isink) / lsb - 1
    inl = (isink - (isink[0] + lsb * np.arange(CODES))) / lsb
    return lsb, float(np.max(np.abs(dnl))), float(np.max(np.abs(inl)))


def read_sweep(path):
    if not os.path.isfile(path):
        raise MeasError(f"{path} is missing")
    rows = {}
    for line in open(path):
        fields = line.split()
        if len(fields) != 2:
            raise MeasError(f"{path}: unreadable line '{line.strip()}'")
        rows[int(float(fields[0]))] = float(fields[1])
    if sorted(rows) != list(range(CODES)):
        raise MeasError(f"{path}: codes missing")
    return np.array([rows[k] for k in range(CODES)])


def main():
    lsb, dnl, inl = linearity(read_sweep(os.path.join(run_dir(), "dac_sweep.txt")))
    emit("lsb_na", lsb * 1e3)
    emit("dnl_lsb", dnl)
    emit("inl_lsb", inl)


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"dac_sweep: {e}")
