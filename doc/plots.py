#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# plots.py   datasheet plots from a sign-off run
# ----------------------------------------------------------------------------------------------
"""make plots RUN=FOLDER: the datasheet's PNG plots, from the run folders of one `signoff run
signoff/gostrim.toml` (its build/signoff/gostrim/spec) and the yield record (build/model/yield.json).

  doc/vref_trim.png     VREF against temperature before (reset code) and after trim, each corner
  doc/trim_hist.png     TC and VREF before and after trim over the 30 mismatch samples, tt
  doc/vref_vs_vdd.png   VREF against supply at the picked code, each corner
  doc/startup.png       VREF from a 100 us ramp, 5 pF on vref, each corner
  doc/wakeup.png        VREF after pd falls, 5 pF on vref, each corner (pdown bench, case 2)
  doc/noise.png         VREF noise density from .noise, each corner (an estimate)
  doc/tc_vs_code.png    signed end-point TC against code, each corner
  doc/yield_tc.png      TC before and after trim over 1000 parts of the model (make yield)
  doc/supply.png        VREF from the zero state beside its recovery after a 0 V brown-out, 1 fF
Generated files: rerun after a change of the circuit, and name the run in doc/datasheet.md.
`python3 doc/plots.py --modes SPEC [PDOWN_SPEC]` draws startup.png and wakeup.png alone, the
wake-up from PDOWN_SPEC where given (a `signoff sim ... pdown` run's spec folder), else from SPEC.
`python3 doc/plots.py --supply SPEC` draws supply.png alone (the zero and supply benches' waves).
"""
import glob
import json
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DOC = os.path.join(ROOT, "doc")
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPS = [-20, 0, 20, 40, 60, 80]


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


def figures(folder):
    """name -> value of the 'name = number' lines of a command bench's log."""
    out = {}
    for line in open(os.path.join(folder, "command.log")):
        m = re.match(r"(\w+) = (\S+)$", line.strip())
        if m:
            try:
                out[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    return out


def one(pattern):
    found = sorted(glob.glob(pattern))
    if not found:
        sys.exit(f"plots: nothing matches {pattern}")
    return found[0]


def save(fig, name):
    fig.tight_layout()
    fig.savefig(os.path.join(DOC, name))
    plt.close(fig)


def modes(spec, pdown_spec):
    """startup.png and wakeup.png: VREF from the ramp and after pd falls, 5 pF, each run."""
    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for path in sorted(glob.glob(os.path.join(spec, "startup", "*", "startup_wave.txt"))):
        run = os.path.basename(os.path.dirname(path))
        if "sample" in run or "cext" in run:
            continue
        w = table(path)
        ax.plot([r[0] * 1e3 for r in w], [r[1] for r in w], lw=0.8, label=run.replace("_", " "))
    ax.set_xlabel("time (ms)")
    ax.set_ylabel("VREF (V)")
    ax.set_xlim(0, 1.5)
    ax.set_title("start-up from a 100 us ramp, 5 pF on vref (startup bench, extracted core)",
                 fontsize=8)
    ax.legend(fontsize=5, ncol=2)
    ax.grid(alpha=0.3)
    save(fig, "startup.png")

    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    paths = sorted(glob.glob(os.path.join(pdown_spec, "pdown", "*case_2*cext_5p*", "pdown_wave.txt")))
    if not paths:
        sys.exit(f"plots: no wake-up waves under {pdown_spec}/pdown")
    for path in paths:
        run = os.path.basename(os.path.dirname(path))
        if "sample" in run or "vdd_" not in run:
            continue
        w = table(path)
        # time from pd's falling edge through half the supply
        vdd = float(re.search(r"vdd_([0-9.]+)", run).group(1))
        t0 = next(r[0] for k, r in enumerate(w) if k and w[k - 1][2] > vdd / 2 >= r[2]
                  and r[0] > 1e-3)
        ax.plot([(r[0] - t0) * 1e3 for r in w if r[0] >= t0 - 0.1e-3],
                [r[1] for r in w if r[0] >= t0 - 0.1e-3], lw=0.8,
                label=re.sub(r"_case_2(\.0)?", "", run).replace("_cext_5p", "").replace("_", " "))
    ax.set_xlabel("time after pd falls (ms)")
    ax.set_ylabel("VREF (V)")
    ax.set_xlim(-0.1, 1.5)
    ax.set_title("wake-up after 2 ms in power-down, 5 pF on vref (pdown bench, extracted core)",
                 fontsize=8)
    ax.legend(fontsize=5, ncol=2)
    ax.grid(alpha=0.3)
    save(fig, "wakeup.png")


def supply(spec):
    """supply.png: VREF from the zero state and after a brown-out to 0 V, 1 fF, every run."""
    fig, axs = plt.subplots(1, 2, figsize=(7.5, 3.2), dpi=100, sharey=True)
    sets = ((axs[0], "zero", "*", 0.0, "start from the zero state (zero bench)"),
            (axs[1], "supply", "*event_3*", 1.52e-3, "after 1 ms at 0 V, pd low (supply bench)"))
    for ax, bench, pat, t0, title in sets:
        paths = sorted(glob.glob(os.path.join(spec, bench, pat, "supply_wave.txt")))
        if not paths:
            sys.exit(f"plots: no waves under {spec}/{bench}")
        for path in paths:
            run = os.path.basename(os.path.dirname(path))
            if "sample" in run:
                continue
            w = table(path)
            label = re.sub(r"_?(cext_1f|event_3(\.0)?)", "", run).replace("_", " ")
            ax.plot([(r[0] - t0) * 1e3 for r in w if r[0] >= t0 - 0.1e-3],
                    [r[1] for r in w if r[0] >= t0 - 0.1e-3], lw=0.7, label=label)
        ax.set_xlim(-0.1, 3)
        ax.set_xlabel("time after the event (ms)")
        ax.set_title(title, fontsize=8)
        ax.grid(alpha=0.3)
    axs[0].set_ylabel("VREF (V)")
    axs[1].legend(fontsize=4.5, ncol=2)
    fig.suptitle("1 fF on vref, every corner, 1.4 and 1.95 V, -20 and 80 C (extracted core)",
                 fontsize=8)
    save(fig, "supply.png")


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "--supply":
        supply(sys.argv[2])
        print("plots: doc/supply.png")
        return
    if len(sys.argv) >= 3 and sys.argv[1] == "--modes":
        modes(sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else sys.argv[2])
        print("plots: doc/startup.png wakeup.png")
        return
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUN_SPEC_FOLDER YIELD.json")
    spec, yfile = sys.argv[1:]
    trim = {c: one(os.path.join(spec, "trim", f"{c}_vdd_1.8")) for c in CORNERS}

    fig, ax = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for c, color in zip(CORNERS, ("C0", "C1", "C2")):
        f = figures(trim[c])
        for code, style, tag in ((32, "--", "reset code 32"), (int(f["code"]), "-", "trimmed")):
            w = table(os.path.join(trim[c], f"ts_{code}.txt"))
            ax.plot([r[0] for r in w], [r[1] for r in w], style, color=color,
                    label=f"{c}, {tag}" + (f" {code}" if style == "-" else ""))
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("VREF (V)")
    ax.set_title("VREF before and after trim, 1.8 V (trim bench, extracted core)", fontsize=8)
    ax.legend(fontsize=6, ncol=2)
    ax.grid(alpha=0.3)
    save(fig, "vref_trim.png")

    samples = [figures(d) for d in sorted(glob.glob(os.path.join(spec, "trim", "*sample*")))]
    if len(samples) < 30:
        sys.exit(f"plots: {len(samples)} mismatch samples of the trim bench, expected 30")
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(6.5, 3.0), dpi=100)
    a1.hist([s["tc_reset_ppm"] for s in samples], bins=12, alpha=0.6, label="before (code 32)")
    a1.hist([s["tc_ppm"] for s in samples], bins=12, alpha=0.6, label="after")
    a1.set_xlabel("box TC, -20 to 80 C (ppm/C)")
    a1.set_ylabel("samples")
    a1.legend(fontsize=6)
    a2.hist([s["vref_reset_v"] * 1e3 for s in samples], bins=12, alpha=0.6, label="before")
    a2.hist([s["vref_v"] * 1e3 for s in samples], bins=12, alpha=0.6, label="after")
    a2.set_xlabel("mean VREF (mV)")
    a2.legend(fontsize=6)
    fig.suptitle("30 mismatch samples, tt, 1.8 V (trim bench, extracted core)", fontsize=8)
    save(fig, "trim_hist.png")

    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for c in CORNERS:
        w = table(os.path.join(trim[c], "line.txt"))
        v0 = w[0][1]
        ax.plot([r[0] for r in w], [(r[1] - v0) * 1e3 for r in w], label=c)
    ax.set_xlabel("vdd (V)")
    ax.set_ylabel("VREF - VREF(1.4 V) (mV)")
    ax.set_title("VREF against supply at the picked code (trim bench, extracted core)", fontsize=8)
    ax.legend(fontsize=6)
    ax.grid(alpha=0.3)
    save(fig, "vref_vs_vdd.png")

    modes(spec, spec)

    fig, ax = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for c in CORNERS:
        w = table(os.path.join(one(os.path.join(spec, "noise", f"{c}*")), "noise_spectrum.txt"))
        ax.loglog([r[0] for r in w], [r[1] * 1e9 for r in w], label=c)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("VREF noise (nV/rtHz)")
    ax.set_title("VREF noise density, reset code, 5 pF (.noise estimate, extracted core)",
                 fontsize=8)
    ax.legend(fontsize=6)
    ax.grid(alpha=0.3, which="both")
    save(fig, "noise.png")

    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for c in CORNERS:
        tc = table(os.path.join(one(os.path.join(spec, "tempsweep", f"{c}*")), "tempsweep_tc.txt"))
        ax.plot([r[0] for r in tc], [r[1] for r in tc], marker=".", ms=3, label=c)
    ax.axhline(0, color="k", lw=0.5)
    ax.set_xlabel("trim code")
    ax.set_ylabel("signed TC (ppm/C)")
    ax.set_title("signed end-point TC, -20 to 80 C (tempsweep bench, extracted core)", fontsize=8)
    ax.legend(fontsize=6)
    ax.grid(alpha=0.3)
    save(fig, "tc_vs_code.png")

    y = json.load(open(yfile))
    fig, ax = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    ax.hist(y["before"], bins=40, alpha=0.6, label="before (code 32)")
    ax.hist(y["after"], bins=40, alpha=0.6, label="after trim")
    ax.axvline(60, color="k", lw=0.8)
    ax.set_xlabel("box TC, -20 to 80 C, 1.8 V (ppm/C)")
    ax.set_ylabel("parts")
    ax.set_title(f"{y['summary']['parts']} parts, model (make yield)", fontsize=8)
    ax.legend(fontsize=6)
    save(fig, "yield_tc.png")
    print("plots: doc/vref_trim.png trim_hist.png vref_vs_vdd.png startup.png noise.png "
          "tc_vs_code.png yield_tc.png")


if __name__ == "__main__":
    main()
