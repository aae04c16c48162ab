#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# spread.py   Monte Carlo of the zero-TC code
# ----------------------------------------------------------------------------------------------
"""make spread: the spread of GOSTRIM's zero-TC code (review R3), from which N0 and the range are set.

Cases: the five process corners tt ss ff sf fs at nominal (no mismatch), and SAMPLES fixed-seed
mismatch samples at tt (the kit's tt_mm section, .option seed = 1..SAMPLES), all at 1.8 V.
Each case is one ngspice run: the code is swept 0..63 at -20 C and at 80 C (the code decoded into
byp[k] = NOT code[k] by behavioural sources in this bench), the signed end-point slope of every code
is computed, and the zero-TC code is interpolated where it changes sign. The delivered inversion
level scales with the load's unit count, so the spread is also given as ln((N0 + c*)/(N0 + c*_tt)).
Criterion (architecture, Trim): the worst process corner plus 3 sigma of mismatch, widened by 25 %
about the typical optimum, fits inside codes 0..63, and the typical optimum lies in 16..47.
Runs in ngbehavior=hsa, as signoff and the trim bench do (doc/notes.md). Writes build/spread/ and
prints the table and the verdict; exits non-zero if a run fails or a case never crosses zero TC.
"""
import concurrent.futures as cf
import json
import math
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "spread")
SAMPLES = 30
CORNERS = ["tt", "ss", "ff", "sf", "fs"]
WORKERS = 2


def deck(lib, seed):
    pdk = os.environ["PDK_ROOT"]
    cells = "".join(f".include {ROOT}/cells/{c}.spice\n" for c in
                    ("core_array", "cil_mirror", "out_branch", "startup", "out_filter", "pdown", "gostrim"))
    dec = "".join(f"Bc{k} c{k} 0 v = 1.8*(1 - (floor(v(code)/{2**k}+0.5/{2**k}) - "
                  f"2*floor(v(code)/{2**(k+1)}+0.5/{2**(k+1)})))\n" for k in range(6))
    return f"""* GOSTRIM zero-TC code spread: {lib} seed {seed}
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice {lib}
.option seed={seed}
{cells}Vdd vdd 0 1.8
X1 vdd 0 vref c0 c1 c2 c3 c4 c5 0 gostrim
Vcode code 0 0
{dec}.nodeset v(x1.ng)=0.43 v(x1.ns)=0.75 v(x1.pg)=0.75 v(vref)=0.75
.control
save v(vref) v(x1.ns) v(code) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
option temp=-20
dc vcode 0 63 1
option temp=80
dc vcode 0 63 1
set wr_singlescale
wrdata out.txt dc1.v(vref) dc2.v(vref) dc1.v(x1.ns) dc2.v(x1.ns)
.endc
.end
"""


def run(case):
    lib, seed = case
    d = os.path.join(OUT, f"{lib}_{seed}")
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    with open(os.path.join(d, "run.sp"), "w") as f:
        f.write(deck(lib, seed))
    p = subprocess.run(["ngspice", "-b", "run.sp"], cwd=d, capture_output=True, text=True)
    with open(os.path.join(d, "run.log"), "w") as f:
        f.write(p.stdout + p.stderr)
    rows = []
    with open(os.path.join(d, "out.txt")) as f:
        for line in f:
            x = line.split()
            if len(x) == 5:
                rows.append([float(v) for v in x])
    if len(rows) != 64 or min(min(r[3], r[4]) for r in rows) < 0.45:
        raise RuntimeError(f"{lib} seed {seed}: incomplete run or zero state ({d})")
    tc = [(r[2] - r[1]) / ((r[1] + r[2]) / 2 * 100) * 1e6 for r in rows]
    for c in range(63):
        if tc[c] <= 0 < tc[c + 1]:
            return lib, seed, c + (0 - tc[c]) / (tc[c + 1] - tc[c]), tc[0], tc[63]
    raise RuntimeError(f"{lib} seed {seed}: no zero-TC crossing in 0..63 (tc0 {tc[0]:.0f}, "
                       f"tc63 {tc[63]:.0f} ppm/C)")


def main():
    if "PDK_ROOT" not in os.environ:
        sys.exit("spread: PDK_ROOT is not set")
    n0 = json.load(open(os.path.join(ROOT, "trim", "map.json")))["n0"]
    cases = [(c, 1) for c in CORNERS] + [("tt_mm", s) for s in range(1, SAMPLES + 1)]
    with cf.ThreadPoolExecutor(WORKERS) as ex:
        res = list(ex.map(run, cases))
    corner = {lib: c for lib, _, c, _, _ in res if lib != "tt_mm"}
    mm = [c for lib, _, c, _, _ in res if lib == "tt_mm"]
    ctt = corner["tt"]
    lnmm = [math.log((n0 + c) / (n0 + ctt)) for c in mm]
    mu = sum(mm) / len(mm)
    sd = math.sqrt(sum((c - mu) ** 2 for c in mm) / (len(mm) - 1))
    sdln = math.sqrt(sum((x - sum(lnmm) / len(lnmm)) ** 2 for x in lnmm) / (len(lnmm) - 1))
    hi = ctt + 1.25 * ((max(corner.values()) - ctt) + 3 * sd)
    lo = ctt - 1.25 * ((ctt - min(corner.values())) + 3 * sd)
    lines = ["| case | zero-TC code | TC at code 0 (ppm/C) | TC at code 63 (ppm/C) |", "|---|---|---|---|"]
    lines += [f"| {lib}{'' if lib != 'tt_mm' else ' seed ' + str(s)} | {c:.2f} | {t0:.0f} | {t63:.0f} |"
              for lib, s, c, t0, t63 in res]
    summary = [
        f"N0 = {n0}; process corners: " + ", ".join(f"{k} {v:.2f}" for k, v in corner.items()),
        f"mismatch at tt, {SAMPLES} samples, seeds 1..{SAMPLES}: mean {mu:.2f}, sigma {sd:.2f} codes "
        f"(sigma of ln iF delivered: {100*sdln:.1f} %), min {min(mm):.2f}, max {max(mm):.2f}",
        f"required window (worst corner + 3 sigma, widened 25 % about tt's {ctt:.2f}): "
        f"{lo:.1f} .. {hi:.1f}; inside 0..63: {'yes' if lo >= 0 and hi <= 63 else 'NO'}; "
        f"typical optimum in 16..47: {'yes' if 16 <= ctt <= 47 else 'NO'}",
    ]
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(OUT, "spread.md"), "w") as f:
        f.write("\n".join(summary + [""] + lines) + "\n")
    print("\n".join(lines + [""] + summary))
    if not (lo >= 0 and hi <= 63 and 16 <= ctt <= 47):
        sys.exit(1)


if __name__ == "__main__":
    main()
