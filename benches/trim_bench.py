#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# trim_bench.py   emulated production test, one run a sample
# ----------------------------------------------------------------------------------------------
# One ngspice session a corner and sample, so a mismatch sample keeps its draw: the
# tester's readings at two temperatures, the procedure's pick (trim/gostrim_trim.py), then that
# code's box TC, the signed TC of its neighbours, a supply sweep and a transient's idle current.
# The read path's error goes onto every 80 C reading, low and high, and seeded per-reading errors
# at the procedure's budget onto every reading (R17); the worst pick counts.
# A mismatch sample (SIGNOFF_SEED set) is read by two rows only, coverage (tc_ppm) and
# law_residual_mismatch (law_resid_uvk): it sweeps the picks alone and prints those figures; the
# neighbours' sweeps (step), the reset code, the supply sweep (line) and the idle transient (supply)
# run at the corners, where their rows read them (R29: CI's CPU time).
import json
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "trim"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import numpy as np  # noqa: E402
from gostrim_trim import F, READ_ERROR_V, TrimError, load_map, pick  # noqa: E402
from ngpipe import NgError, NgPipe, run_bench  # noqa: E402

READ_CODES = [0, 16, 32, 48, 63]     # a few codes across the range, as a two-point tester reads
READ_DRIFT_V = 0.8e-3                # read-path error between -20 and 80 C: above the datasheet's 0.75 mV
READ_PATTERNS = 4                    # seeded per-reading error patterns, each reading +/-READ_ERROR_V
READ_SEED = 1700                     # plus the sample's seed
LOOP_NS_MIN = 0.45                   # V: ns is ~0.75 V with the loop on, ~0 in the zero state
LOOP_IDD_MIN = 15e-9                 # A: half the design's ~39 nA total


def bits_of(code, vdd):
    """Code bit levels into the kit's inverters: byp[k] = NOT code[k] (trim/map.json)."""
    return [vdd if (code >> k) & 1 else 0.0 for k in range(6)]


def write_deck(path, vdd):
    lines = ["* GOSTRIM trim bench",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".include {os.path.join(ROOT, 'cells', 'gostrim.spice')}",
             f"Vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})"]
    # code bits into the kit's inverters on vdl (vdd through the ammeter Vdl): byp follows vdd
    lines += ["Vdl vdd vdl 0"]
    lines += [f"Vc{k} c{k} 0 dc 0" for k in range(6)]
    lines += [f"Xb{k} c{k} 0 0 vdl vdl b{k} sky130_fd_sc_hd__inv_1" for k in range(6)]
    lines += ["Xpd vdl 0 0 vdl vdl pd sky130_fd_sc_hd__inv_1",   # pd low through the output stage
              "X1 vdd 0 vref b0 b1 b2 b3 b4 b5 pd gostrim",
              ".nodeset v(x1.ng)=0.43 v(x1.ns)=0.75 v(x1.pg)=0.75 v(vref)=0.75",
              ".end"]
    # no .spiceinit here: ngspice takes signoff's (one thread, the kit's mode hsa)
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def law_residual(readings, tmap):
    """Largest residual (V/K) of alpha = A*F + B over the read codes, readings as they are."""
    t_cold, t_hot = tmap["temps_c"]
    vals = {(c, t): v for c, t, v in readings}
    x = F(np.array(tmap["if_nominal"])[READ_CODES])
    alpha = np.array([(vals[(c, t_hot)] - vals[(c, t_cold)]) / (t_hot - t_cold) for c in READ_CODES])
    X = np.column_stack([x, np.ones_like(x)])
    coef, *_ = np.linalg.lstsq(X, alpha, rcond=None)
    return float(np.max(np.abs(alpha - X @ coef)))


class Bench:
    def __init__(self, ng, vdd):
        self.ng, self.vdd = ng, vdd

    def set_code(self, code):
        for k, v in enumerate(bits_of(code, self.vdd)):
            self.ng.cmd(f"alter vc{k} dc={v}")

    def op_vref(self, code, temp):
        self.ng.cmd(f"option temp={temp}")
        self.set_code(code)
        self.ng.cmd("op")
        ns = self.ng.value("v(x1.ns)")
        idd = -self.ng.value("i(Vdd)") - self.ng.value("i(Vdl)")
        if ns < LOOP_NS_MIN or idd < LOOP_IDD_MIN:
            raise NgError(f"zero state at code {code}, {temp} C: ns = {ns:.3f} V, idd = {idd:.3g} A")
        return self.ng.value("v(vref)")

    def temp_sweep(self, code):
        self.set_code(code)
        self.ng.cmd("dc temp -20 80 10")
        t, v = self.ng.vector("v(vref)", f"ts_{code}.txt")
        _, ns = self.ng.vector("v(x1.ns)", f"tsns_{code}.txt")
        if min(ns) < LOOP_NS_MIN:
            raise NgError(f"zero state in the temperature sweep at code {code}")
        return t, v


def print_sample(code, code_alt, box, pred, law, rejected, vref_mean, picks):
    """The figures that the mismatch rows read, and what identifies the pick."""
    print(f"code = {code}")
    print(f"code_alt = {code_alt}")
    print(f"tc_ppm = {999.0 if rejected else box:.3f}")
    print(f"pred_tc_ppm = {pred:.3f}")
    print(f"vref_v = {vref_mean:.5f}")
    print(f"law_resid_uvk = {law * 1e6:.3f}")
    print(f"rejected = {rejected}")
    print(f"loop_on = 1")
    print(f"read_drift_mv = {READ_DRIFT_V * 1e3:.3f}")
    print(f"read_error_mv = {READ_ERROR_V * 1e3:.3f}")
    print(f"picks = {picks}")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    work = os.environ["SIGNOFF_DIR"]
    sample = os.environ.get("SIGNOFF_SEED", "")
    tmap = load_map(os.path.join(ROOT, "trim", "map.json"))
    t_cold, t_hot = tmap["temps_c"]
    deck = os.path.join(work, "trim_run.sp")
    write_deck(deck, vdd)
    with NgPipe(deck, work, os.path.join(work, "ngspice.log")) as ng:
        b = Bench(ng, vdd)
        true = [(c, float(t), b.op_vref(c, t)) for t in (t_cold, t_hot) for c in READ_CODES]
        # the linear law's own residual: the fit of the error-free readings
        law = law_residual(true, tmap)
        rng = np.random.default_rng(READ_SEED + int(sample or 0))
        patterns = [rng.choice([-1.0, 1.0], size=len(true)) * READ_ERROR_V
                    for _ in range(READ_PATTERNS)]
        picks = []                      # (code, predicted TC) for every read error case
        rejected = 0
        for sign, tag in ((-1.0, "low"), (1.0, "high")):
            for k, per in enumerate(patterns):
                readings = [(c, t, v + (sign * READ_DRIFT_V if t == t_hot else 0.0) + e)
                            for (c, t, v), e in zip(true, per)]
                with open(os.path.join(work, f"readings_hot_{tag}_{k}.csv"), "w") as f:
                    f.write("code,temp_c,vref_v\n")
                    f.writelines(f"{c},{t:g},{v:.6f}\n" for c, t, v in readings)
                try:
                    picks.append(pick(readings, tmap))
                except TrimError as e:
                    print(f"note: the procedure rejected this part ({tag} read, pattern {k}): {e}",
                          file=sys.stderr)
                    picks.append((tmap["reset_code"], float("nan")))
                    rejected = 1
        code, pred = picks[0]
        codes = sorted({c for c, _ in picks})
        # verify every pick: box TC; at a corner also the signed end-point TC of the neighbours
        ng.cmd(f"option temp={temp}")
        signed, boxes = {}, {}
        lo, hi = codes[0], codes[-1]
        swept = codes if sample else range(max(0, lo - 2), min(63, hi + 2) + 1)
        for c in swept:
            t, v = b.temp_sweep(c)
            mean = sum(v) / len(v)
            span = t[-1] - t[0]
            signed[c] = (v[-1] - v[0]) / (mean * span) * 1e6
            boxes[c] = (max(v) - min(v)) / (mean * span) * 1e6
            if c == code:
                vref_mean = mean
        code_alt = max(codes, key=lambda c: boxes[c])
        box = boxes[code_alt]
        if sample:
            print_sample(code, code_alt, box, pred, law, rejected, vref_mean, len(codes))
            return
        # before trim: the register's reset code
        rc = tmap["reset_code"]
        t, v = b.temp_sweep(rc)
        reset_mean = sum(v) / len(v)
        reset_box = (max(v) - min(v)) / (reset_mean * (t[-1] - t[0])) * 1e6
        step = max(abs(signed[c + 1] - signed[c]) for c in sorted(signed)[:-1])
        ng.cmd(f"option temp={temp}")
        b.set_code(code)
        ng.cmd("dc vdd 1.4 1.95 0.05")
        _, vl = ng.vector("v(vref)", "line.txt")
        _, nsl = ng.vector("v(x1.ns)", "line_ns.txt")
        if min(nsl) < LOOP_NS_MIN:
            raise NgError("zero state in the supply sweep")
        line = (max(vl) - min(vl)) * 1e3
        ng.cmd(f"alter vdd dc={vdd}")
        ng.cmd("tran 2u 3m")
        ng.cmd("meas tran iavg avg i(Vdd) from=2m to=3m")
        ng.cmd("meas tran ilog avg i(Vdl) from=2m to=3m")
        idd = -(ng.value("iavg") + ng.value("ilog")) * 1e9     # macro only, not the inverters
        ng.cmd("meas tran vend find v(vref) at=2.99m")
        vend = ng.value("vend")
        if not (tmap["vref_window_v"][0] < vend < tmap["vref_window_v"][1]):
            raise NgError(f"transient ends outside the VREF window: {vend:.4f} V")
    print(f"code = {code}")
    print(f"code_alt = {code_alt}")
    print(f"tc_ppm = {999.0 if rejected else box:.3f}")
    print(f"pred_tc_ppm = {pred:.3f}")
    print(f"step_ppm = {step:.3f}")
    print(f"line_mv = {line:.4f}")
    print(f"idd_na = {idd:.3f}")
    print(f"vref_v = {vref_mean:.5f}")
    print(f"vref_reset_v = {reset_mean:.5f}")
    print(f"tc_reset_ppm = {reset_box:.3f}")
    print(f"law_resid_uvk = {law * 1e6:.3f}")
    print(f"rejected = {rejected}")
    print(f"loop_on = 1")
    print(f"read_drift_mv = {READ_DRIFT_V * 1e3:.3f}")
    print(f"read_error_mv = {READ_ERROR_V * 1e3:.3f}")
    print(f"picks = {len(codes)}")
    print("signed_tc_ppm: " + " ".join(f"{c}:{signed[c]:.2f}" for c in sorted(signed)),
          file=sys.stderr)


if __name__ == "__main__":
    run_bench(main, "trim")
