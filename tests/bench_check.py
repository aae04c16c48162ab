#!/usr/bin/env python3
"""The project's own checks on benches that are not rows of the specification (review R1, R2).

signoff run runs only the benches that rows use; these figures have no row, so this script runs the
benches with `signoff sim` at every corner of signoff/gostrim.toml and checks what they print:
  tempsweep  signed TC at code 0 < 0 < signed TC at code 63, and 0 <= zero_tc_code <= 63 (the trim
             crosses zero TC inside the range), loop_on = 1
  ops        ops_count = 1: one operating point of the CIL loop besides the zero state
  leak       su_residual_pa <= 8: the released start-up's current into pg and pc (review R1)
A bench line that is missing, unparsed or without a figure fails. Prints one line a check, then
'N passed, N failed'; exits non-zero on any failure.
"""
import re
import subprocess
import sys

CONFIG = "signoff/gostrim.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CHECKS = {
    "tempsweep": [("tc_code0_ppm", lambda v: v < 0, "< 0"),
                  ("tc_code63_ppm", lambda v: v > 0, "> 0"),
                  ("zero_tc_code", lambda v: 0 <= v <= 63, "in 0..63"),
                  ("loop_on", lambda v: v == 1, "= 1")],
    "ops": [("ops_count", lambda v: v == 1, "= 1")],
    "leak": [("su_residual_pa", lambda v: v <= 8, "<= 8 pA")],
}


def run(bench):
    p = subprocess.run(["signoff", "sim", CONFIG, bench], capture_output=True, text=True)
    out = p.stdout + p.stderr
    sys.stdout.write(out)
    found = {}
    for line in out.splitlines():
        m = re.match(rf"{bench} (\S+?)(?: [^:]*)?: (.*)$", line)
        if not m or "=" not in m.group(2):
            continue
        figs = {}
        for part in m.group(2).split(", "):
            k, _, v = part.partition("=")
            try:
                figs[k.strip()] = float(v)
            except ValueError:
                pass
        found.setdefault(m.group(1), []).append(figs)
    return found


def main():
    passed = failed = 0
    for bench, checks in CHECKS.items():
        found = run(bench)
        for corner in CORNERS:
            runs = found.get(corner)
            if not runs:
                print(f"FAIL {bench} {corner}: no figures printed")
                failed += 1
                continue
            for figs in runs:
                for name, ok, text in checks:
                    if name not in figs:
                        print(f"FAIL {bench} {corner}: {name} not printed")
                        failed += 1
                    elif ok(figs[name]):
                        print(f"pass {bench} {corner}: {name} = {figs[name]:g} ({text})")
                        passed += 1
                    else:
                        print(f"FAIL {bench} {corner}: {name} = {figs[name]:g}, wanted {text}")
                        failed += 1
    print(f"{passed} passed, {failed} failed")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
