"""tia_step post: the loop's damping from the overshoot of small steps, as an equivalent margin.

The margin printed is that of a two-pole loop (an integrator and one pole) whose closed loop
overshoots as much; a response that never passes its final level prints the margin at critical
damping (76.3 deg), a lower bound."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from poplar_meas import (MeasError, damping_from_overshoot, emit, find_plot,  # noqa: E402
                         margin_from_damping, read_raw, run_dir, step_overshoot)

T_STEP = 50e-9
SETTLE = 250e-9
# 1 uA into about 13 kOhm; a step outside this range is not the step the deck applies
STEP_MV = (4.0, 40.0)


def main():
    margins = []
    for name in ("rest", "fs"):
        tr = find_plot(read_raw(os.path.join(run_dir(), f"step_{name}.raw")), "Transient")
        overshoot, step = step_overshoot(tr.scale.real, tr["v(out)"].real, T_STEP, SETTLE)
        if not STEP_MV[0] <= -1e3 * step <= STEP_MV[1]:
            raise MeasError(f"the {name} step moved out by {1e3 * step:.2f} mV")
        margin = margin_from_damping(damping_from_overshoot(overshoot))
        emit(f"step_{name}_mv", -1e3 * step)
        emit(f"overshoot_{name}_pct", 100 * overshoot)
        emit(f"pm_{name}_deg", margin)
        margins.append(margin)
    emit("pm_deg", min(margins))


if __name__ == "__main__":
    try:
        main()
    except MeasError as e:
        sys.exit(f"tia_step: {e}")
