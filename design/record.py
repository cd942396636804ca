#!/usr/bin/env python3
"""Runs a plan of benches outside CI and writes its record (make crossings, powerup, linearity, settling, calibration, schematic)."""
import argparse
import concurrent.futures
import datetime
import subprocess
import sys

CONFIG = "design/design.toml"
CROSSINGS = ["slow_hot", "fast_cold", "fast_low", "typ_pass_wcs", "typ_pass_bcs", "slow_pass_bcs", "fast_pass_wcs"]
PLANS = {
    "crossings": [(bench, corner, None) for corner in CROSSINGS
                  for bench in ["tia_ac", "tia_loop", "tia_loop_fs", "tia_step", "replica_loop", "tia_noise",
                                "tia_pulse", "tia_fwd", "tia_op", "dac", "comparator", "startup", "tia_overload", "supply"]],
    "powerup": [(bench, corner, f"tramp={ramp} ibias_mirror={source}") for bench in ["startup", "powerup"]
                for corner in ["typ", "slow", "fast"] for ramp in ["1u", "100u"] for source in ["0", "1"]],
    "linearity": [("dac_sweep", corner, None) for corner in ["typ", "slow", "fast"]],
    "settling": [("settling", corner, None) for corner in ["typ", "slow", "fast"]],
    "calibration": [("model", "typ", f"search_start={start}u search_step=40n search_cases=64")
                    for start in ["-3", "-0.44", "2.12", "4.68", "7.24", "9.8"]],
    "schematic": [(bench, corner, None) for corner in ["typ", "slow", "fast"]
                  for bench in ["tia_ac", "tia_loop", "replica_loop", "tia_noise", "tia_fwd", "startup", "chain"]],
}
# device probes, which the extracted core's renumbered devices don't answer
SCHEMATIC_ONLY = {"tia_op"}
SCHEMATIC_PLANS = {"schematic"}
TITLES = {
    "crossings": "Crossings",
    "powerup": "Start-up and power-up",
    "linearity": "DAC linearity",
    "settling": "Settling after calibration",
    "calibration": "Calibration against the model",
    "schematic": "The core as a schematic",
}
ABOUT = {
    "crossings": "Each block's shortest bench at the crossings that the specification's ranges allow: "
                 "slow and hot (ss, 1.0 V, 85 C, passives wcs), fast and cold (ff, 1.32 V, -40 C, bcs), "
                 "fast at 1.0 V (ff, 85 C, bcs), and passives against transistors (tt with wcs and with bcs, "
                 "ss at 1.0 V and -40 C with bcs, ff at 1.32 V and 85 C with wcs). The core is the extracted "
                 "one except in tia_op, whose device probes need the schematic.",
    "calibration": "The search in d_cosim against the behavioural model, fitted to the transistors at typ "
                   "in the same run of the model bench, over dark currents from -3 uA to 12.6 uA in steps "
                   "of 40 nA (a fifth of an LSB), 64 calibrations a run. Each calibration must end with "
                   "done high and its code within one LSB of the code at which the dac meets the dark "
                   "current, or at the end of the range beyond which that code lies.",
    "schematic": "The benches of the TIA's rows and the chain at the three corners with the core as its "
                 "schematic (`--schematic`: kit devices only, no wiring or well capacitance), beside the "
                 "extracted figures of the CI run, for the datasheet.",
    "linearity": "The DAC and its pedestal with the bias cell, `in` held at the well level, at each of the "
                 "64 codes (schematic). DNL and INL are in LSB, against the line through the end points.",
    "settling": "The chain without its pulse, followed for 60 us after done (five time constants of the "
                "slowest line the search depends on), on the extracted core: out - ref from 0.25 us to 55 us "
                "after done, beside the operating point at the code found that the chain's settled rows read "
                "(tail_to_op_mv is their difference at the run's end), and how far the DAC's and the "
                "pedestal's lines, the load line and the gate line move after done.",
    "powerup": "The supply and the 3 uA dark current ramp up from zero in 1 us or 100 us. ibias comes from "
               "one of two sources on the same supply (benches/ibias_ramp.inc): ibias_mirror=0, a current "
               "rising in proportion to vdd from 0 V to 10 uA at the ramp's end; ibias_mirror=1, a pMOS "
               "mirror on vdd, which passes nothing until vdd clears a pMOS threshold. The startup bench "
               "holds rst_n low; in the powerup bench rst_n rises 10 us after the supply reaches 90 %, the "
               "earliest rise that the datasheet allows, and the 10 MHz clock starts 0.5 us before it, so "
               "the search runs. The core is the extracted one.",
}


def run(job):
    plan, bench, corner, at = job
    folder = f"build/record/{plan}/{bench}.{corner}" + (f".{at.replace('=', '_').replace(' ', '.')}" if at else "")
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", folder]
    for setting in (at or "").split():
        command += ["--at", setting]
    if bench in SCHEMATIC_ONLY or plan in SCHEMATIC_PLANS:
        command.append("--schematic")
    done = subprocess.run(command, capture_output=True, text=True)
    lines = [line for line in done.stdout.splitlines() if line.startswith((bench, "row "))]
    if done.returncode or not lines:
        lines.append(f"FAILED (exit {done.returncode}): {(done.stdout + done.stderr).strip()[-300:]}")
    return job[1:], " ".join(command), lines


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("plan", choices=sorted(PLANS))
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args()

    commit = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True, text=True).stdout.strip()
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(run, [(args.plan, *job) for job in PLANS[args.plan]]))

    failed = 0
    body = [f"# {TITLES[args.plan]}", "",
            f"Written by `design/record.py {args.plan}` at commit {commit} on {datetime.date.today()}, "
            f"from `signoff sim {CONFIG}` runs, one a line below. Rows are the configuration's own, judged at each run's corner.", "",
            ABOUT[args.plan], ""]
    for (bench, corner, at), command, lines in results:
        body.append(f"## {bench} at {corner}" + (f", {at}" if at else ""))
        body.append("")
        body.append(f"    {command}")
        body += [f"    {line}" for line in lines]
        body.append("")
        failed += sum(1 for line in lines if line.startswith("FAILED")
                      or ("missed" in line and "_stretch," not in line))
    with open(args.out, "w") as record:
        record.write("\n".join(body))
    print(f"{args.plan}: {len(results)} runs, {failed} misses or failures; record in {args.out}")


if __name__ == "__main__":
    main()
