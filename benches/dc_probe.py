#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# dc_probe.py   the start-up's DC gate: operating points the way the trim bench solves them
# ----------------------------------------------------------------------------------------------
# Review R37: a start-up candidate goes to the supply events only when every DC point solves.
# One ngspice session a corner and supply, op after op as the trim bench does: nine temperatures
# from -20 to 80 C at codes 0, 16, 32, 48 and 63 (45 points). A point misses when the op fails,
# or answers with the loop off (ns under 0.45 V, macro current under 15 nA) or the start-up on
# (en above 0.2 V). Prints dc_points, dc_miss and the misses on stderr. Run by make dc-probe
# (benches/records.toml) at tt, ss_cold and ff_hot, 1.4 and 1.95 V: 270 points.
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
from ngpipe import NgError, NgPipe, run_bench  # noqa: E402
from trim_bench import LOOP_IDD_MIN, LOOP_NS_MIN, write_deck, bits_of  # noqa: E402

CODES = [0, 16, 32, 48, 63]
TEMPS = [-20.0 + 12.5 * k for k in range(9)]
EN_MAX = 0.2                         # V: the start-up's drive is off in every DC answer


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(work, "dc_probe.sp")
    write_deck(deck, vdd)
    misses = []
    with NgPipe(deck, work, os.path.join(work, "dc_probe.ngspice.log")) as ng:
        for temp in TEMPS:
            for code in CODES:
                ng.cmd(f"option temp={temp}")
                for k, v in enumerate(bits_of(code, vdd)):
                    ng.cmd(f"alter vc{k} dc={v}")
                try:
                    ng.cmd("op")
                    ns = ng.value("v(x1.ns)")
                    en = ng.value("v(x1.xsu.en)")
                    idd = -ng.value("i(Vdd)") - ng.value("i(Vdl)")
                except NgError as e:
                    misses.append(f"{temp:g} C code {code}: {e}")
                    continue
                if ns < LOOP_NS_MIN or idd < LOOP_IDD_MIN or en > EN_MAX:
                    misses.append(f"{temp:g} C code {code}: ns {ns:.3f} V, en {en:.3f} V, "
                                  f"idd {idd * 1e9:.2f} nA")
    for m in misses:
        print("miss: " + m, file=sys.stderr)
    print(f"dc_points = {len(TEMPS) * len(CODES)}")
    print(f"dc_miss = {len(misses)}")


if __name__ == "__main__":
    run_bench(main, "dc_probe")
