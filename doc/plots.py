#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# plots.py   the datasheet plots from the last runs
# ----------------------------------------------------------------------------------------------
"""make plots: the datasheet's PNG plots (doc/*.png), generated from the benches' own output.

Runs `signoff sim signoff/gostrim.toml tempsweep --corner tt` and `... startup` (every corner of
the configuration) and plots what they wrote in their run folders:
  doc/vref_vs_temp.png   VREF against temperature at every eighth code and code 63, tt, 1.8 V
  doc/tc_vs_code.png     signed end-point TC against code, tt, 1.8 V: the zero-TC crossing
  doc/startup.png        VREF from a 100 us supply ramp, 5 pF on vref, reset code, each corner
Generated files: rerun `make plots` after a change of the circuit.
"""
import glob
import os
import subprocess
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIM = os.path.join(ROOT, "build", "signoff")
TEMPS = [-20, 0, 20, 40, 60, 80]


def sim(bench, *args):
    p = subprocess.run(["signoff", "sim", "signoff/gostrim.toml", bench, *args], cwd=ROOT,
                       capture_output=True, text=True)
    if p.returncode != 0 or "Error" in p.stdout:
        sys.exit(f"plots: signoff sim {bench} failed:\n{p.stdout}{p.stderr}")


def table(path):
    rows = []
    with open(path) as f:
        for line in f:
            try:
                rows.append([float(x) for x in line.split()])
            except ValueError:
                continue
    if not rows:
        sys.exit(f"plots: no data in {path}")
    return rows


def main():
    sim("tempsweep", "--corner", "tt")
    sim("startup")
    d = os.path.join(SIM, "gostrim.sim.tempsweep", "spec", "tempsweep", "tt")
    v = table(os.path.join(d, "tempsweep_vref.txt"))
    tc = table(os.path.join(d, "tempsweep_tc.txt"))

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for c in list(range(0, 64, 8)) + [63]:
        ax.plot(TEMPS, [v[c][1 + i] for i in range(len(TEMPS))], marker=".", label=f"code {c}")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (V)")
    ax.set_title("VREF against temperature, tt, 1.8 V (tempsweep bench, schematic)", fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "docs", "vref_vs_temp.png"))

    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    ax.plot([r[0] for r in tc], [r[1] for r in tc], marker=".")
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("trim code")
    ax.set_ylabel("signed TC (ppm/C)")
    ax.set_title("signed end-point TC, -20 to 80 C, tt, 1.8 V (tempsweep bench)", fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "docs", "tc_vs_code.png"))

    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    runs = sorted(glob.glob(os.path.join(SIM, "gostrim.sim.startup", "spec", "startup", "*",
                                         "startup_wave.txt")))
    if not runs:
        sys.exit("plots: the startup bench wrote no waveform")
    for path in runs:
        w = table(path)
        label = os.path.basename(os.path.dirname(path)).replace("_temp_", " ").replace("_vdd_", " C ")
        ax.plot([r[0] * 1e3 for r in w], [r[1] for r in w], lw=0.8, label=label + " V")
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("VREF (V)")
    ax.set_xlim(0, 1.5)
    ax.set_title("start-up from a 100 us ramp, 5 pF on vref, reset code (startup bench)", fontsize=8)
    ax.legend(fontsize=5, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(ROOT, "docs", "startup.png"))
    print("plots: doc/vref_vs_temp.png doc/tc_vs_code.png doc/startup.png")


if __name__ == "__main__":
    main()
