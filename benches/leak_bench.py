#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# leak_bench.py   switch off-current, start-up residual and share
# ------------------------------------------------------------------------------
# Command bench: the switches, start devices and clamps are found in
# $SIGNOFF_NETLIST by their nets (byp0..byp5; fd, en, ns, pd, pdn on pg, pc, ng,
# ns, vref), so the same bench reads the schematic and the extracted leaves,
# whose devices are renumbered. The leaves are wired as in cells/gostrim.spice,
# with ammeters on the load (Vil) and on the start-up's supply (Vsu).
import os
import re
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
from ngpipe import NgError, NgPipe, run_bench  # noqa: E402

# ---- limits of a valid run ---------------------------------------------------
LOOP_NS_MIN = 0.45        # V, ns with the loop on (~0.75 V); ~0 in the zero state
LOAD_MIN = 2e-9           # A, a load current below this is the zero state
BYP = [f"byp{k}" for k in range(6)]


def read_subckts(netlist):
    """{name: (ports, [token lists])} of every .subckt in a netlist, continuations joined."""
    with open(netlist) as f:
        text = f.read().replace("\n+", " ")
    subs, cur = {}, None
    for line in text.splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*"):
            continue
        low = [t.lower() for t in tok]
        if low[0] == ".subckt":
            cur = low[1]
            subs[cur] = (low[2:], [])
        elif low[0].startswith(".ends"):
            cur = None
        elif cur and low[0].startswith("x"):
            subs[cur][1].append(low)
    return subs


def model_of(tok):
    """a device line's model: the last token before its first parameter"""
    k = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
    return tok[k - 1], tok[1:k - 1]


def kit_devices(subs, cell):
    """(path below the cell's instance, model, d, g, s) of every kit MOS in a cell, through one
    level of unit subcircuits: the schematic's units and the extracted flat cell alike"""
    out = []
    for tok in subs[cell][1]:
        model, nets = model_of(tok)
        if model.startswith("sky130_fd_pr__"):
            out.append((f"{tok[0]}.m{model}", model, *nets[:3]))
        elif model in subs and len(subs[model][1]) == 1:
            ports, (inner,) = subs[model]
            imodel, inets = model_of(inner)
            if imodel.startswith("sky130_fd_pr__"):
                m = dict(zip(ports, nets))
                out.append((f"{tok[0]}.{inner[0]}.m{imodel}", imodel,
                            *(m.get(n, n) for n in inets[:3])))
    return out


def find(subs, cell, inst, kind, gate, chan):
    """the one device of a kind in a cell with its gate on gate and its drain or source on chan,
    as an ngspice current probe; devices are renumbered in an extracted cell, so they are found
    by their nets (the schematic's names, which signoff keeps)"""
    hits = [p for p, model, d, g, s in kit_devices(subs, cell)
            if kind in model and g == gate and chan in (d, s)]
    if len(hits) != 1:
        raise NgError(f"{cell}: {len(hits)} {kind} devices with gate {gate} on {chan}, wanted 1")
    return f"@m.{inst}.{hits[0]}[id]"


def switches(subs):
    """the core_array devices whose gate is a byp port, in bit order"""
    found = {}
    for p, model, d, g, s in kit_devices(subs, "core_array"):
        if "nfet" in model and g in BYP:
            found[g] = f"@m.xcore.{p}[id]"
    if sorted(found) != BYP:
        raise NgError(f"switches found: {sorted(found)}; wanted byp0..byp5")
    return [found[b] for b in BYP]


def write_deck(path, vdd):
    lines = ["* GOSTRIM leak bench",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f"Vdd vdd 0 dc {vdd}",
             "Vdl vdd vdl 0"]
    lines += [f"Vc{k} c{k} 0 dc 0" for k in range(6)]
    lines += [f"Xb{k} c{k} 0 0 vdl vdl b{k} sky130_fd_sc_hd__inv_1" for k in range(6)]
    lines += ["Xcore 0 ng pg ns db vref b0 b1 b2 b3 b4 b5 core_array",
              "Xmir vdd 0 pg pc ng pg ns db cil_mirror",
              "Xout vdd pg pc vro ma out_branch",
              "Vil vro vref 0",
              "Vsu vdd vsu 0",
              "Vma ma masu 0",
              "Xsu vsu 0 pg pc ng ns masu pd startup",
              "Xflt vref 0 out_filter",
              "Xpd vdl 0 0 vdl vdl pd sky130_fd_sc_hd__inv_1",
              "Xpdn vdd 0 pd pdn pg pc ng ns vref pdown",
              ".nodeset v(ng)=0.43 v(ns)=0.75 v(pg)=0.75 v(vref)=0.75",
              ".end"]
    with open(path, "w") as f:
        f.write("\n".join(lines) + "\n")


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    work = os.environ["SIGNOFF_DIR"]
    subs = read_subckts(os.environ["SIGNOFF_NETLIST"])
    sw = switches(subs)
    # start devices' drain ends on pg and pc: MSP1, MSC1, PZ, SPG
    start = [find(subs, "startup", "xsu", "nfet", "fd", "pg"),
             find(subs, "startup", "xsu", "nfet", "fd", "pc"),
             find(subs, "startup", "xsu", "pfet", "ns", "pg"),
             find(subs, "startup", "xsu", "nfet", "en", "pg")]
    # power-down clamps on the loop's gates (off): XUG, XUC, XDG, XDS; and XDV on vref
    clamps = [find(subs, "pdown", "xpdn", "pfet", "pdn", "pg"),
              find(subs, "pdown", "xpdn", "pfet", "pdn", "pc"),
              find(subs, "pdown", "xpdn", "nfet", "pd", "ng"),
              find(subs, "pdown", "xpdn", "nfet", "pd", "ns")]
    vclamp = find(subs, "pdown", "xpdn", "nfet", "pd", "vref")
    deck = os.path.join(work, "leak_run.sp")
    write_deck(deck, vdd)
    out = {}
    with NgPipe(deck, work, os.path.join(work, "ngspice.log")) as ng:
        ng.cmd("save all " + " ".join(sw + start + clamps + [vclamp]))
        for code in (0, 63):
            for k in range(6):
                ng.cmd(f"alter vc{k} dc={vdd if (code >> k) & 1 else 0}")
            ng.cmd("op")
            ns, il = ng.value("v(ns)"), ng.value("i(Vil)")
            if ns < LOOP_NS_MIN or il < LOAD_MIN:
                raise NgError(f"zero state at code {code}: ns = {ns:.3f} V, load {il:.3g} A")
            idd = -ng.value("i(Vdd)") - ng.value("i(Vdl)")
            # the start-up's own supply and its sense copy PS, fed from out_branch's ma
            isu = ng.value("i(Vsu)") + ng.value("i(Vma)")
            if ng.value("v(xsu.en)") > vdd / 2:
                raise NgError(f"start-up still driving at the operating point, code {code}")
            out[f"idd_code{code}_na"] = idd * 1e9
            out[f"su_pct_code{code}"] = 100 * isu / idd
            out[f"su_residual_code{code}_pa"] = sum(abs(ng.value(d)) for d in start) * 1e12
            out[f"pd_residual_code{code}_pa"] = sum(abs(ng.value(d)) for d in clamps) * 1e12
            if code == 63:
                # every switch open: the largest off-state share; the vref clamp leaks
                # from the same load
                ivc = abs(ng.value(vclamp))
                ioff = sum(abs(ng.value(d)) for d in sw) + ivc
                out["off_pct"] = 100 * ioff / il
                out["switch_off_pa"] = ioff * 1e12
                out["vref_clamp_pa"] = ivc * 1e12
                out["load_na"] = il * 1e9
    out["su_residual_pa"] = max(out["su_residual_code0_pa"], out["su_residual_code63_pa"])
    out["su_pct"] = max(out["su_pct_code0"], out["su_pct_code63"])
    out["pd_residual_pa"] = max(out["pd_residual_code0_pa"], out["pd_residual_code63_pa"])
    out["idd_max_na"] = max(out["idd_code0_na"], out["idd_code63_na"])
    for k, v in out.items():
        print(f"{k} = {v:.6g}")
    print("loop_on = 1")


if __name__ == "__main__":
    run_bench(main, "leak")
