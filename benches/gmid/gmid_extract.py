#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# gmid_extract.py   gm/ID tables and ACM parameters of the units
# ----------------------------------------------------------------------------------------------
"""gm/ID tables and ACM parameters of the GOSTRIM NMOS and PMOS units.

Reads the wrdata output of benches/gmid/gmid.sp (one run folder per corner,
one file per temperature), writes the tables as CSV next to the runs, prints
the summary and writes doc/gmid.md.

ACM model (Sub-1 V, 4 nA CMOS Voltage References with Digitally-Trimmable
Temperature Coefficient, section II):
    ID = S*ISQ*(iF - iR),  (VP - VS)/UT = F(iF),
    F(i) = sqrt(1+i) - 2 + ln(sqrt(1+i) - 1),
    VT = VT0 + KVT*T/TR                               (eq. 7)
    F(iF0) = -KVT/(n*UTR)   zero-TC inversion level   (eq. 9)
Extraction by the gm/ID 2/3 point, per unit, corner and temperature, on the
diode-connected sweep (VDS = VGS, VS = VB = 0):
    n   = 1/(UT * max gm/ID)  (weak-inversion peak, searched over
          |VGS| >= 5 UT and ID >= --peak-floor, 1 nA by default; the same
          extraction with the search down to 5 UT is kept as a sensitivity)
    gm/ID = 2/(n*UT*(1+sqrt(1+iF))) falls to 2/3 of the peak at iF = 3:
    ID3 = 3*S*ISQ, and VT = VGS(ID3) (F(3) = 0, so VP = VS = 0 there).
Any missing file, bad header, failed run or undefined point is an error.
"""

import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

K_Q = 8.617333262e-5          # Boltzmann constant over electron charge, V/K
T_ZERO = 273.15               # K at 0 C
TR = 300.0                    # reference temperature of eq. (7), K
TEMPS = (-20, 27, 80)         # C, as looped in gmid.sp
VGS_STEP = 1e-3               # V, as swept in gmid.sp
VGS_MAX = 1.8
I_BIAS = 10e-9                # A, diode-connected NMOS bias of the 10 nA point
PEAK_VGS_MIN_UT = 5.0         # peak searched for |VGS| >= 5 UT (diode saturated)
PEAK_ID_MIN = 1e-9            # A, default lower end of the peak search (--peak-floor)
FIT_RANGE = (1e-9, 1e-6)      # A, range of the ACM-versus-simulation check

UNITS = {
    # name: (device, W um, L um, diode prefix, VDS=0.9 V prefix)
    "nmos": ("sky130_fd_pr__nfet_01v8", 1.0, 4.0, "xnd", "xns"),
    "pmos": ("sky130_fd_pr__pfet_01v8", 2.0, 8.0, "xpd", "xps"),
}
TERM_AMMETER = {"xnd": "vmnd", "xns": "vmns", "xpd": "vmpd", "xps": "vmps"}


class ExtractError(Exception):
    pass


def fail(msg):
    raise ExtractError(msg)


def acm_f(i):
    s = math.sqrt(1.0 + i)
    return s - 2.0 + math.log(s - 1.0)


def acm_f_inv(y):
    """iF with F(iF) = y. With x = sqrt(1+i) - 1: x + ln x = y + 1."""
    target = y + 1.0
    lo, hi = 1e-12, 1e6
    if not (lo + math.log(lo) < target < hi + math.log(hi)):
        fail(f"F(i) = {y} outside the solvable range")
    for _ in range(200):          # bisection in log x, fixed count
        mid = math.sqrt(lo * hi)
        if mid + math.log(mid) < target:
            lo = mid
        else:
            hi = mid
    x = math.sqrt(lo * hi)
    return (x + 1.0) ** 2 - 1.0


def expected_columns():
    cols = ["v-sweep", "v(dref)"]
    for unit in ("nmos", "pmos"):
        dev, _, _, pd, ps = UNITS[unit]
        for inst in (pd, ps):
            cols.append(f"i({TERM_AMMETER[inst]})")
            for q in ("id", "gm", "gds"):
                cols.append(f"@m.{inst}.m{dev}[{q}]")
    return cols


def check_log(path):
    if not os.path.isfile(path):
        fail(f"missing ngspice log {path}")
    with open(path, errors="replace") as fh:
        text = fh.read()
    if "gmid run complete" not in text:
        fail(f"{path}: run did not complete")
    bad = [ln for ln in text.splitlines()
           if re.search(r"\berror\b|\bfatal\b|\babort", ln, re.I)]
    if bad:
        fail(f"{path}: ngspice reported: {bad[0].strip()}")
    runs = re.findall(r"No\. of Data Rows : (\d+)", text)
    if len(runs) != len(TEMPS):
        fail(f"{path}: {len(runs)} DC sweeps, expected {len(TEMPS)}")


def load_run(path):
    if not os.path.isfile(path):
        fail(f"missing sweep output {path}")
    with open(path) as fh:
        header = fh.readline().split()
    if header != expected_columns():
        fail(f"{path}: unexpected header {header}")
    data = np.loadtxt(path, skiprows=1)
    npts = int(round(VGS_MAX / VGS_STEP)) + 1
    if data.ndim != 2 or data.shape != (npts, len(header)):
        fail(f"{path}: shape {data.shape}, expected ({npts}, {len(header)})")
    if not np.all(np.isfinite(data)):
        fail(f"{path}: non-finite values")
    if not np.allclose(data[:, 0], np.arange(npts) * VGS_STEP, atol=1e-9):
        fail(f"{path}: sweep is not 0..{VGS_MAX} V in {VGS_STEP} V steps")
    return {name: data[:, k] for k, name in enumerate(header)}


def device_curves(run, unit):
    """|VGS|, |VDS| and the device channel current, gm, gds per connection."""
    dev, _, _, pd, ps = UNITS[unit]
    vgs = run["v-sweep"]
    out = {}
    for conn, inst, vds in (("diode", pd, vgs), ("vds0p9", ps, np.full_like(vgs, 0.9))):
        out[conn] = {
            "vgs": vgs,
            "vds": vds,
            "id": np.abs(run[f"@m.{inst}.m{dev}[id]"]),
            "gm": np.abs(run[f"@m.{inst}.m{dev}[gm]"]),
            "gds": np.abs(run[f"@m.{inst}.m{dev}[gds]"]),
            "id_term": np.abs(run[f"i({TERM_AMMETER[inst]})"]),
        }
    return out


def acm_point(curve, ut, s_ratio, where, id_floor):
    """n, ISQ, ID3, VT(ID3) of one sweep by the gm/ID 2/3 point.

    The peak of gm/ID is searched over |VGS| >= 5 UT and ID >= id_floor."""
    vgs, idv, gm = curve["vgs"], curve["id"], curve["gm"]
    ok = (vgs >= PEAK_VGS_MIN_UT * ut) & (idv > 0.0) & (idv >= id_floor)
    if ok.sum() < 100:
        fail(f"{where}: too few points above {PEAK_VGS_MIN_UT} UT and {id_floor} A")
    vg, iv, g = vgs[ok], idv[ok], gm[ok]
    if np.any(np.diff(iv) <= 0.0):
        fail(f"{where}: ID is not monotonic in VGS")
    gmid = g / iv
    k_pk = int(np.argmax(gmid))
    peak = gmid[k_pk]
    n = 1.0 / (ut * peak)
    level = 2.0 / 3.0 * peak
    after = np.nonzero(gmid[k_pk:] <= level)[0]
    if after.size == 0:
        fail(f"{where}: gm/ID never falls to 2/3 of its peak")
    k = k_pk + int(after[0])
    # linear interpolation in ln(ID) between the bracketing points
    x0, x1 = math.log(iv[k - 1]), math.log(iv[k])
    y0, y1 = gmid[k - 1], gmid[k]
    ln_id3 = x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    id3 = math.exp(ln_id3)
    vt = float(np.interp(ln_id3, np.log(iv), vg))
    return {"n": n, "isq": id3 / (3.0 * s_ratio), "id3": id3, "vt": vt,
            "gmid_peak": peak, "vgs_peak": float(vg[k_pk]),
            "id_peak": float(iv[k_pk]),
            "peak_at_bound": bool(k_pk == 0)}


def vgs_at(curve, current):
    iv = curve["id"]
    ok = iv > 0.0
    iv, vg = iv[ok], curve["vgs"][ok]
    if not (iv[0] < current < iv[-1]):
        fail(f"{current} A outside the swept current range")
    return float(np.interp(math.log(current), np.log(iv), vg))


def gmid_at(curve, current):
    iv = curve["id"]
    ok = iv > 0.0
    iv, gmid = iv[ok], curve["gm"][ok] / iv[ok]
    if not (iv[0] < current < iv[-1]):
        fail(f"{current} A outside the swept current range")
    return float(np.interp(math.log(current), np.log(iv), gmid))


def acm_vgs(p, ut, s_ratio, current):
    """Saturated ACM: VGS = VT + n*UT*F(iF), VS = 0."""
    i_f = current / (s_ratio * p["isq"])
    return p["vt"] + p["n"] * ut * acm_f(i_f)


def fit_error(p, curve, ut, s_ratio):
    """Largest |VGS_ACM - VGS_sim| over FIT_RANGE, 31 log-spaced currents."""
    errs = [acm_vgs(p, ut, s_ratio, i) - vgs_at(curve, i)
            for i in np.logspace(math.log10(FIT_RANGE[0]),
                                 math.log10(FIT_RANGE[1]), 31)]
    return float(np.max(np.abs(errs)))


def lsq_line(x, y):
    a = np.vstack([np.ones_like(x), x]).T
    coef, *_ = np.linalg.lstsq(a, y, rcond=None)
    return float(coef[0]), float(coef[1])


def tc_fit(rows, key_n, key_vt):
    tk = np.array([p["t_k"] for p in rows])
    vt = np.array([p[key_vt] for p in rows])
    nn = np.array([p[key_n] for p in rows])
    vt0, slope = lsq_line(tk, vt)
    kvt = TR * slope
    n0, n1 = lsq_line(tk, nn)
    n_tr = n0 + n1 * TR
    resid = vt - (vt0 + slope * tk)
    return {"kvt": kvt, "vt0": vt0, "n_tr": n_tr,
            "if0": acm_f_inv(-kvt / (n_tr * K_Q * TR)),
            "vt_fit_resid": float(np.max(np.abs(resid)))}


def extract(build, corners, id_floor):
    points, tcs, tables = [], [], []
    for corner in corners:
        rdir = os.path.join(build, corner)
        check_log(os.path.join(rdir, "ngspice.log"))
        for t_c in TEMPS:
            run = load_run(os.path.join(rdir, f"dc_{t_c}"))
            t_k = t_c + T_ZERO
            ut = K_Q * t_k
            vref = run["v(dref)"]
            if np.ptp(vref) > 1e-5:
                fail(f"{corner} {t_c} C: 10 nA diode voltage not constant")
            vgs10_op = float(np.median(vref))
            for unit, (dev, w, l, _, _) in UNITS.items():
                s_ratio = w / l
                where = f"{unit} {corner} {t_c} C"
                cur = device_curves(run, unit)
                pd = acm_point(cur["diode"], ut, s_ratio, where + " diode", id_floor)
                pdeep = acm_point(cur["diode"], ut, s_ratio, where + " diode", 0.0)
                ps = acm_point(cur["vds0p9"], ut, s_ratio, where + " VDS=0.9 V", id_floor)
                vgs10_tab = vgs_at(cur["diode"], I_BIAS)
                if unit == "nmos":
                    if abs(vgs10_tab - vgs10_op) > 1e-3:
                        fail(f"{where}: 10 nA point {vgs10_op:.4f} V (op) vs "
                             f"{vgs10_tab:.4f} V (sweep) disagree")
                    vgs10 = vgs10_op
                else:
                    vgs10 = vgs10_tab
                points.append({
                    "unit": unit, "corner": corner, "temp_c": t_c, "t_k": t_k,
                    "ut": ut, "s": s_ratio, "n": pd["n"], "isq": pd["isq"],
                    "id3": pd["id3"], "vt": pd["vt"],
                    "gmid_peak": pd["gmid_peak"], "vgs_peak": pd["vgs_peak"],
                    "fit_err": fit_error(pd, cur["diode"], ut, s_ratio),
                    "n_deep": pdeep["n"], "isq_deep": pdeep["isq"],
                    "vt_deep": pdeep["vt"], "vgs_peak_deep": pdeep["vgs_peak"],
                    "gmid_peak_deep": pdeep["gmid_peak"],
                    "id_peak_deep": pdeep["id_peak"],
                    "deep_at_bound": pdeep["peak_at_bound"],
                    "fit_err_deep": fit_error(pdeep, cur["diode"], ut, s_ratio),
                    "n_sat": ps["n"], "isq_sat": ps["isq"], "vt_sat": ps["vt"],
                    "vgs10": vgs10, "gmid10": gmid_at(cur["diode"], I_BIAS),
                    "vgs10_acm": acm_vgs(pd, ut, s_ratio, I_BIAS),
                })
                for conn, c in cur.items():
                    tables.append((unit, corner, t_c, conn, c, w,
                                   s_ratio * pd["isq"]))
        for unit in UNITS:
            rows = [p for p in points if p["unit"] == unit and p["corner"] == corner]
            main = tc_fit(rows, "n", "vt")
            deep = tc_fit(rows, "n_deep", "vt_deep")
            tc = {"unit": unit, "corner": corner}
            tc.update(main)
            tc.update({k + "_deep": v for k, v in deep.items()})
            tcs.append(tc)
    units = list(UNITS)
    points.sort(key=lambda p: (units.index(p["unit"]), corners.index(p["corner"]),
                               p["temp_c"]))
    tcs.sort(key=lambda p: (units.index(p["unit"]), corners.index(p["corner"])))
    return points, tcs, tables


def write_tables(build, tables):
    files = {}
    for unit, corner, t_c, conn, c, w, s_isq in tables:
        path = os.path.join(build, f"gmid_{unit}_{corner}.csv")
        if path not in files:
            fh = open(path, "w")
            fh.write("# gm/ID table of the GOSTRIM %s unit, corner %s; "
                     "written by benches/gmid/gmid_extract.py. "
                     "Currents are the device channel current; id_term_A is the "
                     "terminal (ammeter) current including junction leakage. "
                     "iF = ID/(S*ISQ) with the diode-extracted ISQ. Rows with zero "
                     "channel current (diode at VGS = 0) are left out.\n"
                     % (unit, corner))
            fh.write("temp_C,conn,vgs_V,vds_V,id_A,id_per_w_A_um,gm_S,"
                     "gm_id_per_V,gds_S,id_term_A,iF\n")
            files[path] = fh
        fh = files[path]
        with np.errstate(divide="ignore", invalid="ignore"):
            gmid = np.where(c["id"] > 0.0, c["gm"] / np.where(c["id"] > 0.0, c["id"], 1.0), 0.0)
        for k in range(c["vgs"].size):
            if c["id"][k] <= 0.0:   # diode at VGS = VDS = 0: no gm/ID
                continue
            fh.write("%d,%s,%.4f,%.4f,%.6e,%.6e,%.6e,%.6e,%.6e,%.6e,%.6e\n" % (
                t_c, conn, c["vgs"][k], c["vds"][k], c["id"][k], c["id"][k] / w,
                c["gm"][k], gmid[k], c["gds"][k], c["id_term"][k],
                c["id"][k] / s_isq))
    for fh in files.values():
        fh.close()
    return sorted(files)


def write_acm_csv(build, points, tcs):
    path = os.path.join(build, "acm_points.csv")
    keys = ["unit", "corner", "temp_c", "n", "isq", "vt", "id3", "gmid_peak",
            "vgs_peak", "fit_err", "n_deep", "isq_deep", "vt_deep",
            "vgs_peak_deep", "id_peak_deep", "fit_err_deep", "n_sat", "isq_sat", "vt_sat",
            "vgs10", "gmid10", "vgs10_acm"]
    with open(path, "w") as fh:
        fh.write(",".join(keys) + "\n")
        for p in points:
            fh.write(",".join(str(p[k]) for k in keys) + "\n")
    path2 = os.path.join(build, "acm_tc.csv")
    keys2 = ["unit", "corner", "kvt", "vt0", "n_tr", "if0", "vt_fit_resid",
             "kvt_deep", "vt0_deep", "n_tr_deep", "if0_deep", "vt_fit_resid_deep"]
    with open(path2, "w") as fh:
        fh.write(",".join(keys2) + "\n")
        for p in tcs:
            fh.write(",".join(str(p[k]) for k in keys2) + "\n")
    return [path, path2]


def md_table(head, rows):
    return (["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
            + ["| " + " | ".join(r) + " |" for r in rows])


def point_rows(points):
    head = ["unit", "corner", "T (C)", "n", "ISQ (nA)", "VT (V)",
            "VT at VDS=0.9 V (V)", "VGS at 10 nA (V)", "gm/ID at 10 nA (1/V)",
            "ACM - sim at 10 nA (mV)", "max abs(ACM - sim), 1 nA to 1 uA (mV)"]
    rows = [[p["unit"], p["corner"], "%d" % p["temp_c"], "%.3f" % p["n"],
             "%.4g" % (p["isq"] * 1e9), "%.4f" % p["vt"], "%.4f" % p["vt_sat"],
             "%.4f" % p["vgs10"], "%.2f" % p["gmid10"],
             "%+.1f" % ((p["vgs10_acm"] - p["vgs10"]) * 1e3),
             "%.1f" % (p["fit_err"] * 1e3)] for p in points]
    return md_table(head, rows)


def deep_rows(points):
    head = ["unit", "corner", "T (C)", "peak at VGS (V)", "ID at peak (A)",
            "n", "ISQ (nA)", "VT (V)", "max abs(ACM - sim), 1 nA to 1 uA (mV)"]
    rows = [[p["unit"], p["corner"], "%d" % p["temp_c"],
             "%.3f" % p["vgs_peak_deep"], "%.1e" % p["id_peak_deep"],
             "%.3f" % p["n_deep"],
             "%.4g" % (p["isq_deep"] * 1e9), "%.4f" % p["vt_deep"],
             "%.1f" % (p["fit_err_deep"] * 1e3)] for p in points]
    return md_table(head, rows)


def tc_rows(tcs, suffix=""):
    head = ["unit", "corner", "KVT (mV)", "VT0 (V)", "n at TR",
            "max VT residual of the line (mV)"]
    rows = [[p["unit"], p["corner"], "%.1f" % (p["kvt" + suffix] * 1e3),
             "%.4f" % p["vt0" + suffix], "%.3f" % p["n_tr" + suffix],
             "%.2f" % (p["vt_fit_resid" + suffix] * 1e3)] for p in tcs]
    return md_table(head, rows)


def nmos_rows(points, tcs):
    head = ["corner", "zero-TC iF (eq. 9)", "unit ID at that iF, 27 C (nA)",
            "zero-TC iF, deep-WI peak"] + [
                "VGS at 10 nA, %d C (V)" % t for t in TEMPS]
    rows = []
    for tc in tcs:
        if tc["unit"] != "nmos":
            continue
        pts = {p["temp_c"]: p for p in points
               if p["unit"] == "nmos" and p["corner"] == tc["corner"]}
        p27 = pts[27]
        rows.append([tc["corner"], "%.2f" % tc["if0"],
                     "%.0f" % (tc["if0"] * p27["s"] * p27["isq"] * 1e9),
                     "%.2f" % tc["if0_deep"]]
                    + ["%.4f" % pts[t]["vgs10"] for t in TEMPS])
    return md_table(head, rows)


def ngspice_version():
    try:
        out = subprocess.run(["ngspice", "--version"], capture_output=True,
                             text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as exc:
        fail(f"cannot read the ngspice version: {exc}")
    m = re.search(r"ngspice-(\S+)", out)
    if not m:
        fail("cannot parse the ngspice version")
    return m.group(1)


def fit_notes(points):
    """One generated line per unit on how well the ACM follows the model."""
    lines = []
    for unit in UNITS:
        pts = [p for p in points if p["unit"] == unit]
        worst = max(pts, key=lambda p: p["fit_err"])
        worst_d = max(pts, key=lambda p: p["fit_err_deep"])
        lines.append(
            f"- {unit.upper()} unit: the largest abs(ACM - sim) over 1 nA to 1 uA "
            f"is {worst['fit_err'] * 1e3:.1f} mV ({worst['corner']}, "
            f"{worst['temp_c']} C) with the peak searched from "
            f"{FLOOR_TEXT}, and {worst_d['fit_err_deep'] * 1e3:.1f} mV "
            f"({worst_d['corner']}, {worst_d['temp_c']} C) with the peak "
            "searched down to 5 UT.")
    return lines


def shoulder_note(points):
    """Generated only when the deep-WI extraction misses by more than 50 mV."""
    out = []
    for unit in UNITS:
        pts = [p for p in points if p["unit"] == unit]
        if max(p["fit_err_deep"] for p in pts) <= 0.05:
            continue
        tt27 = [p for p in pts if p["corner"] == "tt" and p["temp_c"] == 27]
        ref = tt27[0] if tt27 else pts[0]
        out += [
            "",
            f"{unit.upper()} unit: gm/ID does not fall in one step from its "
            "weak-inversion value to strong inversion in this model. At "
            f"{ref['corner']}, {ref['temp_c']} C it is {ref['gmid_peak_deep']:.1f} /V at "
            f"|VGS| = {ref['vgs_peak_deep']:.3f} V (ID = {ref['id_peak_deep']:.1e} A), "
            f"{ref['gmid_peak']:.1f} /V at |VGS| = {ref['vgs_peak']:.3f} V (the "
            f"peak at or above {FLOOR_TEXT}) and {ref['gmid10']:.1f} /V at 10 nA, a "
            "second, flatter region before moderate inversion (see the CSV "
            "table). Taken from the lowest-current peak, the 2/3 point "
            f"lands on that step (ISQ = {ref['isq_deep'] * 1e9:.2g} nA) and the ACM "
            f"misses the simulated VGS by up to {ref['fit_err_deep'] * 1e3:.0f} mV; "
            "taken from the design current range, n is the slope of the second "
            f"region ({ref['n']:.2f}), not a physical slope factor, and it moves "
            "with temperature. Use the CSV tables, not the ACM numbers, for "
            "this unit where accuracy matters. Nonphysical gm/ID curves of the "
            "kit's MOSFET models are the subject of an open issue in the SkyWater "
            "PDK repository, \"MOSFET models show nonphysical gm/ID behavior\"; "
            "whether it is the same effect was not checked here.",
        ]
    return out


def plateau_text(points):
    at_bound = sum(1 for p in points if p["deep_at_bound"])
    if at_bound == len(points):
        head = ("In every sweep here the largest gm/ID lies at the lowest |VGS| "
                "searched (5 UT): the model has no flat weak-inversion plateau, "
                "gm/ID keeps rising slowly toward the lowest currents, so the "
                "peak, and with it n, ISQ and VT, depend on where the search stops.")
    else:
        head = (f"In {at_bound} of {len(points)} sweeps the largest gm/ID lies at "
                "the lowest |VGS| searched (5 UT), so the peak, and with it n, "
                "ISQ and VT, depend on where the search stops.")
    return (head + f" The main tables stop the search at ID = {FLOOR_TEXT}, the "
            "low end of the currents the design runs at; the sensitivity tables "
            "give the same extraction with the peak searched down to 5 UT, with "
            "the current at that peak.")


def write_doc(path, points, tcs, corners):
    nmos = UNITS["nmos"]
    pmos = UNITS["pmos"]
    lines = [
        "# gm/ID tables and ACM parameters of the NMOS and PMOS units",
        "",
        "Generated file: `make gmid` runs `benches/gmid/gmid_extract.py`, which writes it to "
        "build/gmid/gmid.md; `make fresh` compares this committed copy with that one "
        f"(ngspice {ngspice_version()}, sky130A combined models under "
        f"`$PDK_ROOT/sky130A/libs.tech/combined`, corners {' '.join(corners)}, "
        f"temperatures {', '.join(str(t) for t in TEMPS)} C). Do not edit by hand; "
        "rerun the target.",
        "",
        "## Units and bench",
        "",
        f"- NMOS unit: `{nmos[0]}`, W = {nmos[1]} um, L = {nmos[2]} um, "
        f"S = W/L = {nmos[1] / nmos[2]:.3f}, bulk at vss.",
        f"- PMOS unit: `{pmos[0]}`, W = {pmos[1]} um, L = {pmos[2]} um, "
        f"S = W/L = {pmos[1] / pmos[2]:.3f}, bulk at its source.",
        "- Bench `benches/gmid/gmid.sp`: |VGS| swept 0 to 1.8 V in 1 mV steps, "
        "source and bulk at 0, diode-connected (VDS = VGS) and at |VDS| = 0.9 V; "
        "one ngspice run per corner, temperature looped inside. Junction "
        "geometry from 0.29 um diffusion length. S uses the drawn W and L.",
        "- Tables (not committed): `build/gmid/gmid_<unit>_<corner>.csv` with "
        "ID, ID/W, gm, gm/ID, gds and iF against VGS for both connections and all "
        "temperatures (gm/ID against ID is the same table read by its ID column); "
        "`build/gmid/acm_points.csv` and `build/gmid/acm_tc.csv` hold the numbers "
        "below at full precision.",
        "",
        "## Method",
        "",
        "ACM model of *Sub-1 V, 4 nA CMOS Voltage References with "
        "Digitally-Trimmable Temperature Coefficient*, section II: "
        "ID = S*ISQ*(iF - iR), (VP - VS)/UT = F(iF), "
        "F(i) = sqrt(1+i) - 2 + ln(sqrt(1+i) - 1), and eq. (7) "
        "VT = VT0 + KVT*T/TR with TR = 300 K.",
        "",
        "This is the ACM extraction by the gm/ID 2/3 point, done on the "
        "diode-connected sweep with the device gm (dID/dVGS at fixed VDS) and "
        "the channel current, per unit, corner and temperature:",
        "",
        "- n = 1/(UT * max gm/ID), the weak-inversion peak, searched over "
        f"|VGS| >= 5 UT and ID >= {FLOOR_TEXT};",
        "- in saturation gm/ID = 2/(n*UT*(1+sqrt(1+iF))) is 2/3 of the peak at "
        "iF = 3, so the current there is ID3 = 3*S*ISQ, giving ISQ;",
        "- VT = VGS of the diode at ID3 (F(3) = 0, so VP = VS = 0);",
        "- per unit and corner, least-squares line of VT against T over the "
        "three temperatures: KVT = TR*dVT/dT, VT0 = VT(TR) - KVT (the "
        "intercept at T = 0);",
        "- zero-TC inversion level of the NMOS unit from eq. (9), "
        "F(iF) = -KVT/(n*UTR), with n from the least-squares line of n against "
        "T, read at TR, and UTR = k*TR/q.",
        "",
        plateau_text(points),
        "",
        "What the method neglects: mobility degradation (gm/ID in moderate and "
        "strong inversion is read as if mobility were constant, so ISQ and VT "
        "carry the field-dependent mobility of the point iF = 3), and DIBL of "
        "the diode connection (VT is taken at VDS = VGS near VT; the column "
        "\"VT at VDS = 0.9 V\", same method on the |VDS| = 0.9 V sweep, shows "
        "that shift). It also takes n as bias-independent, fixed at its "
        "peak, and assumes the device follows the ACM shape between the peak "
        "and iF = 3. The ACM - sim columns compare the saturated ACM "
        "VGS = VT + n*UT*F(iF), with the extracted parameters, to the simulated "
        "diode VGS; they are the only check of the fit made here. For the NMOS "
        "unit the simulated VGS at 10 nA is the operating point of a separate "
        "diode-connected instance fed by 10 nA (checked against the sweep to "
        "1 mV); for the PMOS unit it is read from the diode sweep.",
        "",
        "## Per unit, corner and temperature",
        "",
    ]
    lines += point_rows(points)
    lines += ["", "## Per unit and corner", ""]
    lines += tc_rows(tcs)
    lines += ["", "## NMOS unit: zero-TC inversion level and 10 nA diode", ""]
    lines += nmos_rows(points, tcs)
    lines += ["", "## Fit of the ACM to the model", ""]
    lines += fit_notes(points)
    lines += shoulder_note(points)
    lines += ["", "## Sensitivity: peak searched down to 5 UT", ""]
    lines += deep_rows(points)
    lines += [""]
    lines += tc_rows(tcs, "_deep")
    lines += [""]
    with open(path, "w") as fh:
        fh.write("\n".join(lines))


def main():
    global FLOOR_TEXT
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--build", required=True, help="run root (build/gmid)")
    ap.add_argument("--corners", required=True, help="space-separated corners")
    ap.add_argument("--doc", required=True, help="markdown summary to write")
    ap.add_argument("--peak-floor", type=float, default=PEAK_ID_MIN,
                    help="lowest ID (A) of the gm/ID peak search")
    args = ap.parse_args()
    corners = args.corners.split()
    if not corners:
        fail("no corners given")
    if not args.peak_floor > 0.0:
        fail("--peak-floor must be positive")
    FLOOR_TEXT = "%g nA" % (args.peak_floor * 1e9)
    points, tcs, tables = extract(args.build, corners, args.peak_floor)
    written = write_tables(args.build, tables)
    written += write_acm_csv(args.build, points, tcs)
    write_doc(args.doc, points, tcs, corners)
    print(f"gmid: peak of gm/ID searched over ID >= {FLOOR_TEXT}")
    for block in (point_rows(points), tc_rows(tcs), nmos_rows(points, tcs),
                  fit_notes(points), deep_rows(points), tc_rows(tcs, "_deep")):
        print("\n".join(block))
        print()
    for p in written + [args.doc]:
        print(f"gmid: wrote {p}")


FLOOR_TEXT = ""

if __name__ == "__main__":
    try:
        main()
    except ExtractError as exc:
        print(f"gmid: FAIL: {exc}", file=sys.stderr)
        sys.exit(1)
