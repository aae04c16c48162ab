* out_branch: cascoded copy of the CIL current into the load, gain a = 2.
*
* Ports: vdd; pg, pc (mirror and cascode gates from cil_mirror); vref (into the load string).
* Units: the PMOS unit, pfet_01v8 W = 2 um, L = 8 um, each its own instance.
* Mirror device: 4 parallel strings of 4 series units = twice cil_mirror's device (2 strings of 4):
* gain a = 2, so the load runs at ~13 nA and reaches its zero-TC inversion level near N_load = 69.
* Cascode: 8 parallel units, twice the CIL cascodes, same current density. vdd - VREF ~ 0.6 V at
* 1.4 V covers the mirror's ~0.2 V and the cascode's VDSsat.
.subckt out_branch vdd pg pc vref
XC1 vref pc ma vdd ob_pu
XC2 vref pc ma vdd ob_pu
XC3 vref pc ma vdd ob_pu
XC4 vref pc ma vdd ob_pu
XC5 vref pc ma vdd ob_pu
XC6 vref pc ma vdd ob_pu
XC7 vref pc ma vdd ob_pu
XC8 vref pc ma vdd ob_pu
XM1 ma pg vdd vdd ob_s4
XM2 ma pg vdd vdd ob_s4
XM3 ma pg vdd vdd ob_s4
XM4 ma pg vdd vdd ob_s4
.ends out_branch

* the PMOS unit (as in cil_mirror), shared diffusion both sides
.subckt ob_pu d g s vdd
XM d g s vdd sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.3 as=0.3 pd=0.3 ps=0.3
.ends ob_pu
* four series units
.subckt ob_s4 d g s vdd
XU1 d g a1 vdd ob_pu
XU2 a1 g a2 vdd ob_pu
XU3 a2 g a3 vdd ob_pu
XU4 a3 g s vdd ob_pu
.ends ob_s4
