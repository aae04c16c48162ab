* out_branch: cascoded copy of the CIL current into the load, gain a = 2.
*
* Ports: vdd; pg, pc (mirror and cascode gates from cil_mirror); vref (into the load string).
* Units: the PMOS unit, pfet_01v8 W = 2 um, L = 8 um, each its own instance. Junction areas as in
* cil_mirror: cascode units in parallel contacted both sides (0.58 um2, 4.58 um); the mirror
* strings contacted at their ends only, shared 0.30 um2 between series units.
* Mirror device: 4 parallel strings of 4 series units = twice cil_mirror's device (2 strings of 4):
* gain a = 2, so the load runs at ~13 nA and reaches its zero-TC inversion level near N_load = 69.
* Cascode: 8 parallel units, twice the CIL cascodes, same current density. vdd - VREF ~ 0.6 V at
* 1.4 V covers the mirror's ~0.2 V and the cascode's VDSsat.
.subckt out_branch vdd pg pc vref
XC1 vref pc ma vdd ob_pc
XC2 vref pc ma vdd ob_pc
XC3 vref pc ma vdd ob_pc
XC4 vref pc ma vdd ob_pc
XC5 vref pc ma vdd ob_pc
XC6 vref pc ma vdd ob_pc
XC7 vref pc ma vdd ob_pc
XC8 vref pc ma vdd ob_pc
XM1 ma pg vdd vdd ob_s4
XM2 ma pg vdd vdd ob_s4
XM3 ma pg vdd vdd ob_s4
XM4 ma pg vdd vdd ob_s4
.ends out_branch

* the PMOS unit (as in cil_mirror) in its four forms: shared both sides, contacted
* at the drain or source end of a string, contacted both sides (in parallel)
.subckt ob_pu d g s vdd
XM d g s vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.3 as=0.3 pd=0.3 ps=0.3
.ends ob_pu
.subckt ob_pd d g s vdd
XM d g s vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.3 pd=4.58 ps=0.3
.ends ob_pd
.subckt ob_ps d g s vdd
XM d g s vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.3 as=0.58 pd=0.3 ps=4.58
.ends ob_ps
.subckt ob_pc d g s vdd
XM d g s vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ob_pc
* four series units, contacted at d and s
.subckt ob_s4 d g s vdd
XU1 d g a1 vdd ob_pd
XU2 a1 g a2 vdd ob_pu
XU3 a2 g a3 vdd ob_pu
XU4 a3 g s vdd ob_ps
.ends ob_s4
