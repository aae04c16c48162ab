#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# model_bench.py   model fit from blocks, against the transistors
# ----------------------------------------------------------------------------------------------
# R9: the load string alone under a forced current gives VT0, KVT, KCV, n; the CIL current comes
# from core, mirror and start-up without out_branch; iF(code) from the map's unit counts and
# out_branch's declared gain. IPD, the supply in power-down, is the whole macro's average over
# a window of a transient with pd high. Nothing fitted is cached: every run fits anew at its corner.
import json
from concurrent.futures import ThreadPoolExecutor
import math
import os
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from ngpipe import NgError, NgPipe, run_bench  # noqa: E402
from gostrim_model import (LOAD_PARAMS, TR, fit_cil, fit_load, idd_model,  # noqa: E402
                           vref_model)

OSDI = os.path.join(ROOT, "build", "model", "gostrim.osdi")   # loaded by signoff's .spiceinit
AGAIN = 2.0                    # out_branch: 4 strings against cil_mirror's 2 (declared)
S_U = 0.25                     # unit W/L
TEMPS = (-20, 80, 10)          # fits, C
TEMPS_WHOLE = (-20, 80, 20)    # the whole circuit against the model, C (hsa: ~45 s a temperature)
SPLIT_BELOW_C = 0              # at or below: the code sweep in two sessions (slow DC points)
LOAD_I = (7e-9, 19e-9, 2e-9)   # forced load current, A: the loop's 2*ICIL from -20 to 80 C and beyond
LOAD_CODES = list(range(0, 64, 7))   # every seventh code: N0 to N0 + 63 units
VDDS = (1.4, 1.6, 1.8, 1.95)   # CIL supply points, V
LOOP_NS_MIN = 0.45             # V: ns of a loop that is on
PD_EDGE = 10e-6                # s: pd rises (the inverter's input falls in 10 ns) ...
PD_STOP = 10e-3                # s: ... the transient's end; settled from ~5 ms at -20, 27, 80 C
PD_WINDOW = 2e-3               # s: IPD is the average over the last PD_WINDOW
PD_SETTLED = 0.01              # the window's two halves agree to 1 %
PD_CHECK = 300e-6              # s: the model's power-down run, averaged over its last third


#---- decks -------------------------------------------------------------------------------------
def head(title):
    return [f"* {title}",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]


def inverters(vdd):
    """Code bits into the kit's inverters on vdd: byp = NOT code (trim/map.json)."""
    lines = [f"Vdd vdd 0 dc {vdd}"]
    lines += [f"Vc{k} c{k} 0 dc 0" for k in range(6)]
    lines += [f"Xb{k} c{k} 0 0 vdd vdd b{k} sky130_fd_sc_hd__inv_1" for k in range(6)]
    return lines


def set_code(ng, code, vdd):
    for k in range(6):
        ng.cmd(f"alter vc{k} dc={vdd if (code >> k) & 1 else 0.0}")


#---- block 1: the load string alone under a forced current --------------------------------------
def run_load(work, vdd, tmap):
    deck = os.path.join(work, "model_load.sp")
    lines = head("GOSTRIM model fit: load string under a forced current") + inverters(vdd)
    # CIL devices of the array off: ng, d2, ns, db at vss; the string alone carries Iforce
    lines += ["Xcore 0 0 0 0 0 vref b0 b1 b2 b3 b4 b5 core_array",
              f"Iforce 0 vref dc {LOAD_I[0]}", ".end"]
    open(deck, "w").write("\n".join(lines) + "\n")
    rows = []
    with NgPipe(deck, work, os.path.join(work, "model_load.log")) as ng:
        for code in LOAD_CODES:
            set_code(ng, code, vdd)
            ng.cmd(f"dc iforce {LOAD_I[0]} {LOAD_I[1]} {LOAD_I[2]} temp {TEMPS[0]} {TEMPS[1]} {TEMPS[2]}")
            _, v = ng.vector("v(vref)", "load.txt")
            i_pts = np.arange(LOAD_I[0], LOAD_I[1] + LOAD_I[2] / 2, LOAD_I[2])
            t_pts = np.arange(TEMPS[0], TEMPS[1] + TEMPS[2] / 2, TEMPS[2])
            if len(v) != len(i_pts) * len(t_pts):
                raise NgError(f"load sweep at code {code}: {len(v)} points")
            k = 0
            for t in t_pts:
                for i in i_pts:
                    rows.append((code, t, i, v[k]))
                    k += 1
    return np.array(rows)


#---- block 2: CIL current, core + mirror + start-up, no out_branch ------------------------------
def run_cil(work, vdd):
    deck = os.path.join(work, "model_cil.sp")
    lines = head("GOSTRIM model fit: CIL current without out_branch")
    lines += [f"Vdd vdd 0 dc {vdd}",
              "Vdl vdd vdl 0",
              # load string off (vref at vss): only the CIL pair, self-cascode and sink conduct
              "Xcore 0 ng pg ns db 0 0 0 0 0 0 0 core_array",
              "Xmir vdd 0 pg pc ng d2m ns db cil_mirror",
              "Vam d2m pg 0",
              # no out_branch here: the start-up's sense copy PS takes its source at pg,
              # gate = source, off; the start-up's leakage into pg and pc stays counted
              "Xsu vdd 0 pg pc ng ns pg pd startup",
              # pd low through a kit inverter on vdl: the clamps' off-leakage is in idd
              "Xpd vdl 0 0 vdl vdl pd sky130_fd_sc_hd__inv_1",
              "Xpdn vdd 0 pd pdn pg pc ng ns 0 pdown",
              ".nodeset v(ng)=0.43 v(ns)=0.75 v(pg)=0.75", ".end"]
    open(deck, "w").write("\n".join(lines) + "\n")
    rows = []
    with NgPipe(deck, work, os.path.join(work, "model_cil.log")) as ng:
        for vs in VDDS:
            ng.cmd(f"alter vdd dc={vs}")
            ng.cmd(f"dc temp {TEMPS[0]} {TEMPS[1]} {TEMPS[2]}")
            t, icil = ng.vector("i(Vam)", "cil.txt")
            _, idd = ng.vector("i(Vdd)", "cilidd.txt")
            _, idl = ng.vector("i(Vdl)", "cilidl.txt")
            _, ns = ng.vector("v(ns)", "cilns.txt")
            if min(ns) < LOOP_NS_MIN:
                raise NgError(f"CIL block in its zero state at {vs} V")
            # the blocks' supply, without the inverter's
            rows += [(vs, tt, ii, -dd - dl) for tt, ii, dd, dl in zip(t, icil, idd, idl)]
    return np.array(rows)


#---- power-down: the whole macro with pd high, then the model beside it, one session ------------
def window_avg(t, y, t0, t1):
    """Average of y over [t0, t1] by the trapezoid rule (the integral of a transient's current)."""
    t, y = np.asarray(t), np.asarray(y)
    m = (t >= t0) & (t <= t1)
    if m.sum() < 10:
        raise NgError(f"{m.sum()} points from {t0:g} to {t1:g} s")
    t, y = t[m], y[m]
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0]))


def run_pd(work, vdd, temp, code, p):
    """IPD: the macro's own supply averaged over the last PD_WINDOW of a transient with pd high."""
    deck = os.path.join(work, "model_pd.sp")
    lines = head("GOSTRIM power-down: the macro's supply with pd high, and the model's") + [
        f".include {os.path.join(ROOT, 'cells', 'gostrim.spice')}",
        f"Vdd vdd 0 dc {vdd}",
        "Vim vdd vdm 0",              # the macro's ammeter
        "Vmm vdd vdmod 0",            # the model's
        "Vdl vdd vdl 0",              # the kit inverters'
        # pd rises through a kit inverter on vdl: its input falls from vdd in 10 ns
        f"Vpi pdi 0 pwl(0 {vdd} {PD_EDGE:g} {vdd} {PD_EDGE + 10e-9:g} 0)",
        "Xpd pdi 0 0 vdl vdl pd sky130_fd_sc_hd__inv_1"]
    lines += [f"Vc{k} c{k} 0 dc {vdd if (code >> k) & 1 else 0}" for k in range(6)]
    lines += [f"Xb{k} c{k} 0 0 vdl vdl b{k} sky130_fd_sc_hd__inv_1" for k in range(6)]
    lines += ["X1 vdm 0 vref b0 b1 b2 b3 b4 b5 pd gostrim",
              "NM vdmod 0 vrefm b0 b1 b2 b3 b4 b5 pd gostrim_m",
              model_card(p),            # IPD set once it is fitted (altermod below)
              ".nodeset v(x1.ng)=0.43 v(x1.ns)=0.75 v(x1.pg)=0.75 v(vref)=0.75 v(vrefm)=0.75",
              ".end"]
    open(deck, "w").write("\n".join(lines) + "\n")
    out = {}
    with NgPipe(deck, work, os.path.join(work, "model_pd.log")) as ng:
        ng.cmd("save i(vim) i(vmm) v(vref) v(vrefm) v(pd) v(x1.ns)")   # lower case: save matches it
        # Gear: the trapezoidal rule rings in the capacitors' currents, ~0.3 uA against tens of pA
        ng.cmd("option method=gear")
        ng.cmd(f"tran 1u {PD_STOP:g} 0 20u")
        t, im = ng.vector("i(Vim)", "pd_im.txt")
        _, ns = ng.vector("v(x1.ns)", "pd_ns.txt")
        _, vpd = ng.vector("v(pd)", "pd_pd.txt")
        _, vr = ng.vector("v(vref)", "pd_vref.txt")
        t, ns, vpd, vr = (np.asarray(a) for a in (t, ns, vpd, vr))
        if min(ns[t < PD_EDGE]) < LOOP_NS_MIN:
            raise NgError("the macro was in its zero state before pd rose")
        t0 = PD_STOP - PD_WINDOW
        if min(vpd[t >= t0]) < vdd - 0.05:
            raise NgError(f"pd at {min(vpd[t >= t0]):.3f} V in the window, not at vdd")
        ipd = window_avg(t, im, t0, PD_STOP)
        first = window_avg(t, im, t0, t0 + PD_WINDOW / 2)
        second = window_avg(t, im, t0 + PD_WINDOW / 2, PD_STOP)
        if ipd <= 0 or abs(first - second) > PD_SETTLED * ipd:
            raise ValueError(f"power-down supply not settled: {first*1e12:.3f} then "
                             f"{second*1e12:.3f} pA")
        out["ipd_pa"] = ipd * 1e12
        out["vref_pd_uv"] = np.max(np.abs(vr[t >= t0])) * 1e6

        # the model with the fitted IPD, same nets, its own supply and vref
        ipd = float(f"{ipd:.8g}")
        ng.cmd(f"altermod gostrim_m ipd={ipd:.8g}")
        ng.cmd(f"tran 1u {PD_CHECK:g} 0 5u")
        t, imm = ng.vector("i(Vmm)", "pdm_im.txt")
        _, vrm = ng.vector("v(vrefm)", "pdm_vref.txt")
        _, vpd = ng.vector("v(pd)", "pdm_pd.txt")
        t, imm, vrm, vpd = (np.asarray(a) for a in (t, imm, vrm, vpd))
        t0 = PD_CHECK * 2 / 3
        out["model_ipd_pa"] = window_avg(t, imm, t0, PD_CHECK) * 1e12
        out["model_vref_pd_uv"] = np.max(np.abs(vrm[t >= t0])) * 1e6
        # the equations in Python at the same pd: the compiled model must agree
        pm = dict(p, IPD=ipd)
        v_pd = float(np.mean(vpd[t >= t0]))
        i_eq = idd_model(pm, temp, vdd, v_pd)
        v_eq = vref_model(pm, code, temp, vdd, v_pd)
        on_eq = idd_model(pm, temp, vdd, 0.0)
        on_m = imm[t < PD_EDGE][-1]
        if (abs(out["model_ipd_pa"] * 1e-12 - i_eq) > 1e-3 * i_eq
                or abs(out["model_vref_pd_uv"] * 1e-6 - abs(v_eq)) > 1e-5
                or abs(on_m - on_eq) > 1e-3 * on_eq):
            raise ValueError(f"compiled model and its equations differ: supply in power-down "
                             f"{out['model_ipd_pa']:.4f} pA against {i_eq*1e12:.4f} pA, vref "
                             f"{out['model_vref_pd_uv']:.3f} uV against {v_eq*1e6:.3f} uV, "
                             f"on {on_m*1e9:.4f} nA against {on_eq*1e9:.4f} nA")
    return ipd, out


#---- the whole circuit and the model, one session ------------------------------------------------
def model_card(p):
    keys = LOAD_PARAMS + ("ICIL", "XCIL", "KCIL", "LCIL", "KIDD", "TR", "VDDR", "AGAIN", "N0", "SU")
    keys += ("IPD",) * ("IPD" in p)
    return ".model gostrim_m gostrim_va " + " ".join(f"{k.lower()}={p[k]:.8g}" for k in keys)


def whole_deck(work, vdd, p, tag):
    deck = os.path.join(work, f"model_whole_{tag}.sp")
    lines = head("GOSTRIM model against the transistors") + [
        f".include {os.path.join(ROOT, 'cells', 'gostrim.spice')}",
        f"Vdd vdd 0 dc {vdd}",
        "Vcode code 0 0",
        "Vdl vdd vdl 0"]
    lines += [f"Xb{k} c{k} 0 0 vdl vdl b{k} sky130_fd_sc_hd__inv_1" for k in range(6)]
    lines += ["Xpd vdl 0 0 vdl vdl pd sky130_fd_sc_hd__inv_1"]     # pd low: input high
    # code bits decoded from one swept source: each code starts from the last one's solution
    lines += [f"Bc{k} c{k} 0 v = {vdd}*(floor(v(code)/{2**k}+0.5/{2**k}) - 2*floor(v(code)/{2**(k+1)}+0.5/{2**(k+1)}))"
              for k in range(6)]
    lines += ["X1 vdd 0 vref b0 b1 b2 b3 b4 b5 pd gostrim",
              # the model reads the same byp and pd nets; its own vref
              "NM vdd 0 vrefm b0 b1 b2 b3 b4 b5 pd gostrim_m",
              model_card(p),
              ".nodeset v(x1.ng)=0.43 v(x1.ns)=0.75 v(x1.pg)=0.75 v(vref)=0.75 v(vrefm)=0.75",
              ".end"]
    open(deck, "w").write("\n".join(lines) + "\n")
    return deck


def run_whole_part(work, vdd, p, t, c0, c1, tag):
    """The sweep of codes c0..c1 at temperature t, in one ngspice session of its own."""
    deck = whole_deck(work, vdd, p, tag)
    n = c1 - c0 + 1
    with NgPipe(deck, work, os.path.join(work, f"model_whole_{tag}.log")) as ng:
        ng.cmd("save v(vref) v(vrefm) v(x1.ns)")
        ng.cmd(f"option temp={t:g}")
        ng.cmd(f"dc vcode {c0} {c1} 1")
        _, v = ng.vector("v(vref)", f"whole_{tag}.txt")
        _, vm = ng.vector("v(vrefm)", f"wholem_{tag}.txt")
        _, ns = ng.vector("v(x1.ns)", f"wholens_{tag}.txt")
        if len(v) != n or len(vm) != n:
            raise NgError(f"code sweep {c0}..{c1} at {t:g} C: {len(v)} points")
        if min(ns) < LOOP_NS_MIN:
            raise NgError(f"zero state in the code sweep at {t:g} C")
    # the equations in Python on the same points: the compiled model must agree
    codes = np.arange(c0, c1 + 1)
    vp = vref_model(p, codes, t, vdd)
    return [(c, t, a, b, c2) for c, a, b, c2 in zip(codes, v, vm, vp)]


def run_whole(work, vdd, p):
    """The whole macro against the model, one single-threaded session a piece: the cold
    temperatures, whose DC points converge slowly in hsa, in two halves of the codes."""
    temps = list(np.arange(TEMPS_WHOLE[0], TEMPS_WHOLE[1] + TEMPS_WHOLE[2] / 2, TEMPS_WHOLE[2]))
    pieces = []
    for t in temps:
        pieces += [(t, 0, 31), (t, 32, 63)] if t <= SPLIT_BELOW_C else [(t, 0, 63)]
    with ThreadPoolExecutor(max_workers=len(pieces)) as pool:
        jobs = [pool.submit(run_whole_part, work, vdd, p, t, c0, c1, f"s{k}")
                for k, (t, c0, c1) in enumerate(pieces)]
        out = [row for job in jobs for row in job.result()]
    return np.array(sorted(out, key=lambda r: (r[1], r[0])))


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = os.environ["SIGNOFF_DIR"]
    if not os.path.isfile(OSDI):
        raise OSError(f"{os.path.relpath(OSDI, ROOT)} is missing: make model")
    tmap = json.load(open(os.path.join(ROOT, "trim", "map.json")))
    declared = {"TR": TR, "VDDR": 1.8, "AGAIN": AGAIN, "N0": float(tmap["n0"]), "SU": S_U}
    # the two block runs are independent: one session each, side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        load_job = pool.submit(run_load, work, vdd, tmap)
        cil_job = pool.submit(run_cil, work, vdd)
        load, cil = load_job.result(), cil_job.result()
    pl, load_err = fit_load(load, declared)
    pc, cil_err = fit_cil(cil, declared)
    p = dict(declared, **pl, **pc)
    p["IPD"], pd = run_pd(work, vdd, float(os.environ["SIGNOFF_TEMP"]), tmap["reset_code"], p)
    with open(os.path.join(work, "model_params.json"), "w") as f:
        json.dump(p, f, indent=1)
    for k in LOAD_PARAMS + ("ICIL", "XCIL", "KCIL", "LCIL", "KIDD", "IPD"):
        print(f"{k.lower()} = {p[k]:.8g}")
    print(f"load_fit_mv = {load_err*1e3:.4f}")
    print(f"cil_fit_pct = {cil_err*100:.4f}")
    # power-down at the corner: the macro (IPD) and the model beside it
    for k, v in pd.items():
        print(f"{k} = {v:.6g}")
    # make model-spread: the fits of mismatch samples alone, no comparison and no err_mv
    if os.environ.get("GOSTRIM_MODEL_FIT_ONLY") == "1":
        return
    whole = run_whole(work, vdd, p)
    err = np.abs(whole[:, 2] - whole[:, 3])
    twin = np.max(np.abs(whole[:, 3] - whole[:, 4]))
    if twin > 1e-5:
        raise ValueError(f"compiled model and its equations differ by {twin*1e3:.3f} mV")
    worst = int(np.argmax(err))
    np.savetxt(os.path.join(work, "model_whole.txt"), whole,
               header="code temp_c vref_transistors vref_model vref_equations", fmt="%.8g")
    print(f"err_mv = {err.max()*1e3:.4f}")
    print(f"err_rms_mv = {math.sqrt(np.mean(err**2))*1e3:.4f}")
    print(f"worst: code {int(whole[worst, 0])} at {whole[worst, 1]:g} C, transistors "
          f"{whole[worst, 2]:.5f} V, model {whole[worst, 3]:.5f} V", file=sys.stderr)


if __name__ == "__main__":
    run_bench(main, "model")
