#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# leak_bench.py   switch off-current, start-up residual and share
# ------------------------------------------------------------------------------
# Command bench: the switches are found in $SIGNOFF_NETLIST by their gate net
# (byp0..byp5), so the same bench reads the schematic and the extracted core,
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


def switches(netlist):
    """Names of the core_array devices whose gate is a byp port, as ngspice paths."""
    found, inside = {}, False
    with open(netlist) as f:
        text = f.read().replace("\n+", " ")
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        low = tok[0].lower()
        if low == ".subckt":
            inside = tok[1].lower() == "core_array"
            continue
        if low.startswith(".ends"):
            inside = False
            continue
        if inside and low.startswith("x") and len(tok) > 5 and "nfet" in tok[5].lower():
            if tok[2].lower() in BYP:
                found[tok[2].lower()] = f"@m.xcore.{low}.m{tok[5].lower()}[id]"
    if sorted(found) != BYP:
        raise NgError(f"switches found in {netlist}: {sorted(found)}; wanted byp0..byp5")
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
    sw = switches(os.environ["SIGNOFF_NETLIST"])
    # start devices' drain ends on pg and pc
    start = ["@m.xsu.xmsp1.xm.msky130_fd_pr__nfet_01v8[id]",
             "@m.xsu.xmsc1.xm.msky130_fd_pr__nfet_01v8[id]",
             "@m.xsu.xpz.xm.msky130_fd_pr__pfet_01v8[id]",
             "@m.xsu.xspg.xm.msky130_fd_pr__nfet_01v8[id]"]
    # power-down clamps on the loop's gates (off), and on vref
    clamps = ["@m.xpdn.xug.xm.msky130_fd_pr__pfet_01v8[id]",
              "@m.xpdn.xuc.xm.msky130_fd_pr__pfet_01v8[id]",
              "@m.xpdn.xdg.xm.msky130_fd_pr__nfet_01v8[id]",
              "@m.xpdn.xds.xm.msky130_fd_pr__nfet_01v8[id]"]
    vclamp = "@m.xpdn.xdv.msky130_fd_pr__nfet_01v8[id]"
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
