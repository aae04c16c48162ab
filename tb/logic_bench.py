#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# logic_bench.py   trim register benches in Icarus
# ----------------------------------------------------------------------------------------------
# A failed compile or run, or a missing or unparsed count, exits non-zero with no figure.
import json
import os
import re
import subprocess
import sys

MAP      = "trim/map.json"
INCLUDES = ["-I", "rtl", "-I", "model"]
RTL      = ["rtl/gostrim_trim.sv"]
SHOWN    = 20                 # failed checks echoed to stderr, the rest in the log

#---- benches ------------------------------------------------------------------------------------
TRIM_TB  = ["tb/gostrim_trim_tb.sv", "tb/gostrim_vref.sv", "tb/otp_model.sv"]
RESET_TB = ["tb/gostrim_trim_reset_tb.sv", "tb/otp_model.sv"]
# top, sources, figure, a count that must be above zero
BENCHES = [
    ("gostrim_trim_tb",       TRIM_TB,  "failures", "checks"),
    ("gostrim_trim_reset_tb", RESET_TB, "unknowns", "samples"),
]


class BenchError(RuntimeError):
    pass


def reset_code():
    """The map's reset code: the bench's expectation, independent of the RTL's include."""
    with open(MAP) as f:
        code = json.load(f)["reset_code"]
    if not isinstance(code, int) or isinstance(code, bool) or not 0 <= code <= 63:
        raise BenchError(f"{MAP}: reset_code {code!r} is not an integer 0..63")
    return code


def run(cmd, log, silent=False):
    """Run one tool; its output goes to log; a non-zero exit fails the bench."""
    p = subprocess.run(cmd, capture_output=True, text=True)
    out = p.stdout + p.stderr
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + out)
    if p.returncode != 0:
        raise BenchError(f"{cmd[0]} exited {p.returncode} (log {log}):\n{out[-2000:]}")
    # a warning may mean that the bench is not wired as it reads
    if silent and out.strip():
        raise BenchError(f"{cmd[0]} printed warnings (log {log}):\n{out[-2000:]}")
    return p.stdout


def count(text, name, where):
    """The one 'name = N' line of a run's output."""
    lines = [s for s in text.splitlines() if s.startswith(name + " ")]
    if len(lines) != 1:
        raise BenchError(f"{where}: {len(lines)} '{name} = N' lines, expected one")
    m = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
    if not m:
        raise BenchError(f"{where}: unparsed line {lines[0]!r}")
    return int(m.group(1))


def main():
    if not os.path.isfile("tb/logic_bench.py"):
        raise BenchError("run from the project root")
    work = os.environ.get("SIGNOFF_DIR") or os.path.join("build", "logic")
    os.makedirs(work, exist_ok=True)
    plusargs = [f"+reset_code={reset_code()}"]
    figures = {}
    for top, sources, name, guard in BENCHES:
        vvp = os.path.join(work, top + ".vvp")
        if os.path.exists(vvp):
            os.remove(vvp)
        run(["iverilog", "-g2012", "-Wall", *INCLUDES, "-s", top, "-o", vvp, *sources, *RTL],
            os.path.join(work, top + ".compile.log"), silent=True)
        log = os.path.join(work, top + ".log")
        out = run(["vvp", "-n", vvp, *plusargs], log)
        if count(out, guard, top) == 0:
            raise BenchError(f"{top}: {guard} = 0, nothing was checked")
        figures[name] = count(out, name, top)
        misses = [s for s in out.splitlines() if s.startswith(("FAIL", "UNKNOWN"))]
        for s in misses[:SHOWN]:
            print(f"{top}: {s}", file=sys.stderr)
        if len(misses) > SHOWN:
            print(f"{top}: {len(misses) - SHOWN} more in {log}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, KeyError, ValueError) as e:
        print(f"logic bench failed: {e}", file=sys.stderr)
        sys.exit(1)
