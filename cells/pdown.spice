*-----------------------------------------------------------------------------------------------
* pdown.spice   power-down clamps: every branch off, vref at vss
*-----------------------------------------------------------------------------------------------
* pd high: pg and pc to vdd (mirrors, cascodes, out_branch off), ng and ns to vss (CIL pair,
* self-cascode, sink off), vref to vss. pdn drives the two pull-ups only: the start-up reads pd
* itself (its hold HS and PZ's switch PZS), and its coupling from pdn is gone (doc/notes.md 24, R38).
* The clamps sit here, not in core_array and cil_mirror: the array is drawn and matched, and
* the clamps are no matched devices; one block beside the start-up keeps pd and pdn local.
* Units as in the other blocks: PMOS pfet_01v8 W 2 L 8, NMOS nfet_01v8 W 1 L 4.
.subckt pdown vdd vss pd pdn pg pc ng ns vref

*--- inverter pd -> pdn ------------------------------------------------------------------------
* units: the off device leaks fA-pA at 80 C (a kit inv_1 leaks nA, review R25); ~uA on,
* pdn rises in ~0.1 us into the pull-up gates
XIP    pdn   pd    vdd   vdd   pd_pc
XIN    pdn   pd    vss   vss   pd_nc

*--- pull-ups, gate pdn: mirror and cascode gates to vdd ---------------------------------------
* one PMOS unit each: ~uA on, pulls pg's 5 pF MIM to vdd in ~10 us; off, VSG = 0
XUG    pg    pdn   vdd   vdd   pd_pc
XUC    pc    pdn   vdd   vdd   pd_pc

*--- pull-downs, gate pd: NMOS gates to vss -----------------------------------------------------
* one NMOS unit each: ng and ns carry gate capacitance only
XDG    ng    pd    vss   vss   pd_nc
XDS    ns    pd    vss   vss   pd_nc

*--- vref to vss, gate pd ----------------------------------------------------------------------
* long L 8: off-leakage against the load's ~13 nA (switch off-current row); on, ~1 uA
* empties the load gates and 5 pF in ~10 us
XDV    vref  pd    vss   vss   sky130_fd_pr__nfet_01v8 W=1 L=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

*--- wire loads: extracted from layout/pdown.py (signoff/pdown.toml), none estimated here ------
.ends pdown

*--- units, contacted both sides ---------------------------------------------------------------
.subckt pd_pc d g s b
XM  d g s b sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pd_pc
.subckt pd_nc d g s b
XM  d g s b sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pd_nc
