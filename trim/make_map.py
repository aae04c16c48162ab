#!/usr/bin/env python3
# ----------------------------------------------------------------------------------------------
# make_map.py   generator of the trim map
# ----------------------------------------------------------------------------------------------
"""Write trim/map.json, the one code -> byp -> group map of GOSTRIM (review R7).

Generator of trim/map.json (run by `make map`). The structure (N0, groups, order, byp polarity,
reset code) is the design's, stated in cells/core_array.spice. if_nominal[c] is the load's
inversion coefficient at code c at the typical corner, 27 C, 1.8 V:
    iF(c) = I_load * (N0 + c) / (ISQ * S_u)
("Sub-1 V, 4 nA CMOS Voltage References with Digitally-Trimmable Temperature Coefficient",
eqs. (1) and (4); a series string of N units is one device of S = S_u / N), with I_load from an
ngspice operating point of the whole macro (current of the string's top unit) and ISQ, n of the
NMOS unit from the gm/ID extraction at tt, 27 C (build/gmid/acm_points.csv, `make gmid`).
slope_nominal_v_per_k = n * UTR / TR is the procedure's expected dalpha/dF (eq. (11)).
"""
import csv
import json
import os
import subprocess
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
N0 = 38                       # fixed units at the drain end (cells/core_array.spice)
GROUPS = [1, 2, 4, 8, 16, 32]  # bit k inserts 2^k series units
RESET_CODE = 32                # mid-range: the typical optimum lies near code 30
S_U = 1.0 / 4.0                # NMOS unit W/L
TR = 300.0
UTR = 1.380649e-23 * TR / 1.602176634e-19
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def load_current(pdk):
    cells = "".join(f".include {ROOT}/cells/{c}.spice\n" for c in
                    ("core_array", "cil_mirror", "out_branch", "startup", "out_filter", "pdown"))
    byp = "".join(f"Xb{k} {'vdd' if (RESET_CODE >> k) & 1 else '0'} 0 0 vdd vdd b{k} "
                  "sky130_fd_sc_hd__inv_1\n" for k in range(6))
    deck = f"""* GOSTRIM load current for trim/map.json
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {pdk}/{STDCELLS}
{cells}Vdd vdd 0 1.8
{byp}* the leaves as wired in cells/gostrim.spice, with an ammeter between out_branch and the load
Xcore 0 ng pg ns db vref b0 b1 b2 b3 b4 b5 core_array
Xmir vdd 0 pg pc ng pg ns db cil_mirror
Xout vdd pg pc vro ma out_branch
Vil vro vref 0
Xb6 vdd 0 0 vdd vdd pd sky130_fd_sc_hd__inv_1
Xsu vdd 0 pg pc ng ns ma pd startup
Xpdn vdd 0 pd pdn pg pc ng ns vref pdown
Xflt vref 0 out_filter
.nodeset v(ng)=0.43 v(ns)=0.75 v(pg)=0.75 v(vref)=0.75
.control
set num_threads=1
op
let il = i(Vil)
echo "@@IL $&il"
echo "@@NS $&v(ns)"
.endc
.end
"""
    with tempfile.TemporaryDirectory() as d:
        p = os.path.join(d, "map.sp")
        with open(p, "w") as f:
            f.write(deck)
        out = subprocess.run(["ngspice", "-b", p], capture_output=True, text=True, cwd=d).stdout
    vals = {}
    for line in out.splitlines():
        if line.startswith("@@"):
            f = line[2:].split()
            try:
                vals[f[0]] = float(f[1])
            except (IndexError, ValueError):
                sys.exit(f"make_map: unparsed ngspice line {line!r}:\n" + out[-2000:])
    if "IL" not in vals or vals.get("NS", 0) < 0.45:
        sys.exit("make_map: no load current or the loop is off:\n" + out[-2000:])
    return vals["IL"]


def acm_tt27():
    path = os.path.join(ROOT, "build", "gmid", "acm_points.csv")
    with open(path) as f:
        for row in csv.DictReader(f):
            if row["unit"] == "nmos" and row["corner"] == "tt" and float(row["temp_c"]) == 27:
                return float(row["isq"]), float(row["n"])
    sys.exit(f"make_map: no nmos tt 27 C row in {path}; run make gmid")


def same(a, b, rel=1e-3):
    """Equal structure; numbers equal within rel (a simulated current moves in its last digits)."""
    if isinstance(a, dict) and isinstance(b, dict):
        return a.keys() == b.keys() and all(same(a[k], b[k], rel) for k in a)
    if isinstance(a, list) and isinstance(b, list):
        return len(a) == len(b) and all(same(x, y, rel) for x, y in zip(a, b))
    if isinstance(a, float) or isinstance(b, float):
        return abs(a - b) <= rel * max(abs(a), abs(b))
    return a == b


def write_or_check(path, text, check, as_json=False):
    """Write a generated file, or with --check fail if the committed one differs from it."""
    if check:
        with open(path) as f:
            old = f.read()
        ok = same(json.loads(old), json.loads(text)) if as_json else old == text
        if not ok:
            sys.exit(f"make_map --check: {os.path.relpath(path, ROOT)} is stale; run make map")
        return
    with open(path, "w") as f:
        f.write(text)


def main():
    check = "--check" in sys.argv[1:]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("make_map: PDK_ROOT is not set")
    isq, n = acm_tt27()
    il = float(f"{load_current(pdk):.4g}")     # 4 significant digits: the map's scale
    m = {
        "about": "GOSTRIM trim map: the single source of the code -> byp -> load-group convention "
                 "(review R7). GENERATED by trim/make_map.py (make map); do not edit by hand.",
        "n0": N0,
        "groups": GROUPS,
        "order_from_vref": ["n0", 5, 4, 3, 2, 1, 0],
        "byp_of_code": "byp[k] = NOT code[k]: a set code bit opens bypass switch k and inserts "
                       "group k (2^k series units)",
        "reset_code": RESET_CODE,
        "i_load_a": il,
        "isq_a": isq,
        "s_unit": S_U,
        "if_nominal": [round(il * (N0 + c) / (isq * S_U), 5) for c in range(64)],
        "slope_nominal_v_per_k": n * UTR / TR,
        "vref_window_v": [0.55, 0.95],
        "temps_c": [-20, 80],
    }
    write_or_check(os.path.join(ROOT, "trim", "map.json"), json.dumps(m, indent=1) + "\n", check,
                   as_json=True)
    gen = os.path.join(ROOT, "benches", "gen")
    os.makedirs(gen, exist_ok=True)
    text = ("* GENERATED by trim/make_map.py from trim/map.json (make map): do not edit.\n"
            "* The plain benches take the reset code's byp and the VREF window from here.\n"
            f".csparam vref_lo={m['vref_window_v'][0]}\n.csparam vref_hi={m['vref_window_v'][1]}\n"
            f"* reset code {RESET_CODE}: code bits tied to vdd or vss, byp = NOT code through the\n"
            "* kit's inverters, the register's output stage, on vdl (vdd through the ammeter Vdl)\n"
            "Vdl vdd vdl 0\n")
    pdl = ("* pd low: CTRL.pd = 0 through the same output stage (input high)\n"
           "Xpd vdl 0 0 vdl vdl pd sky130_fd_sc_hd__inv_1\n")
    for k in range(6):
        a = "vdd" if (RESET_CODE >> k) & 1 else "0"
        text += f"Xb{k} {a} 0 0 vdl vdl b{k} sky130_fd_sc_hd__inv_1\n"
    write_or_check(os.path.join(gen, "map.spice"), text + pdl, check)
    # byp alone, for benches that drive pd themselves (benches/pdown.sp)
    byp = ("* GENERATED by trim/make_map.py from trim/map.json (make map): do not edit.\n"
           "* The reset code's byp for benches that drive pd themselves.\n"
           + text.split("\n", 4)[4])
    write_or_check(os.path.join(gen, "byp.spice"), byp, check)
    # the window alone, for the start-up bench, whose register drives byp
    window = ("* GENERATED by trim/make_map.py from trim/map.json (make map): do not edit.\n"
              "* The VREF window of a started macro, for benches that drive byp themselves.\n"
              f".csparam vref_lo={m['vref_window_v'][0]}\n.csparam vref_hi={m['vref_window_v'][1]}\n")
    write_or_check(os.path.join(gen, "window.spice"), window, check)
    # the register's reset value: cleared only by the power-on reset, to the map's code (R7)
    rtl = os.path.join(ROOT, "rtl", "gen")
    os.makedirs(rtl, exist_ok=True)
    sv = ("// GENERATED by trim/make_map.py from trim/map.json (make map): do not edit.\n"
          f"localparam logic [5:0] RESET_CODE = 6'd{RESET_CODE};\n")
    write_or_check(os.path.join(rtl, "gostrim_map.svh"), sv, check)
    # the start-up row that reads the reset code back holds the same number
    with open(os.path.join(ROOT, "signoff", "gostrim.toml"), "rb") as f:
        rows = [r for r in tomllib.load(f).get("spec", []) if r.get("name") == "startup_reset_code"]
    if len(rows) != 1 or rows[0].get("min") != RESET_CODE or rows[0].get("max") != RESET_CODE:
        sys.exit(f"make_map: signoff/gostrim.toml row startup_reset_code must hold {RESET_CODE}")
    print(f"map: I_load = {il*1e9:.3f} nA, ISQ = {isq*1e9:.1f} nA, n = {n:.3f}, "
          f"iF(0..63) = {m['if_nominal'][0]:.2f}..{m['if_nominal'][63]:.2f}")


if __name__ == "__main__":
    main()
