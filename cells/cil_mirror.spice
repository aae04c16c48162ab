*-----------------------------------------------------------------------------------------------
* cil_mirror.spice   cascoded PMOS mirror of the CIL loop
*-----------------------------------------------------------------------------------------------
* pg joins d2 at the top: the mirror's diode is N2's branch
* pc returns through core_array's sink (port db), never ng, d2 or ns (review R5)
* vss only for the sink cascode KC (below); the bias branch returns through core_array's SK

.subckt cil_mirror vdd vss pg pc ng d2 ns db
*-----------------------------------------------------------------------------------------------
* mirror and cascodes, one per branch
*-----------------------------------------------------------------------------------------------
* mirror: 4 series x 2 parallel units, 128 um2 (review R3); VSD ~0.2 V from the pc string
* cascode: 4 parallel units, deep weak inversion
* N2's branch, the diode
XPM2   m2    pg    vdd   vdd   mir_dev
XPC2   d2    pc    m2    vdd   mir_p4
* N1's branch
XPM1   m1    pg    vdd   vdd   mir_dev
XPC1   ng    pc    m1    vdd   mir_p4
* N3's branch
XPM3   m3    pg    vdd   vdd   mir_dev
XPC3   ns    pc    m3    vdd   mir_p4

*-----------------------------------------------------------------------------------------------
* cascode bias: 16 series units, diode, ~7 nA from core_array's sink
*-----------------------------------------------------------------------------------------------
* ~0.45 uA/sq: VSG exceeds the cascodes' by ~0.2 V, the mirror's VSD, at any vdd
XPB1   pc    pc    pb1   vdd   mir_s4d
XPB2   pb1   pc    pb2   vdd   mir_s4
XPB3   pb2   pc    pb3   vdd   mir_s4
XPB4   pb3   pc    vdd   vdd   mir_s4s

*--- sink cascode: core_array's SK (db) reaches pc through four NMOS units at ns ---------------
* SK is a copy of N1 at ng; without a cascode it reads a charged ng after a brown-out and pulls
* pc, and so every cascode and the start-up's sense, far below the loop's state (review R30).
* With its gate at ns it passes what N1's own cascode NC1 passes. Four parallel units (W/L 1):
* at the operating point they sit in triode with ~40 mV across them (pc 0.25 V at 1.4 V, -20 C)
XKC1   pc    ns    db    vss   mir_nc
XKC2   pc    ns    db    vss   mir_nc
XKC3   pc    ns    db    vss   mir_nc
XKC4   pc    ns    db    vss   mir_nc

*-----------------------------------------------------------------------------------------------
* supply tracking: MIM from pg to vdd, over the block's own rows
*-----------------------------------------------------------------------------------------------
* pg's ground capacitance (d2 in the array, routing) leaves pg behind vdd; ~5 pF against ~5 MOhm
* (1/gm of the diode) puts the gate's pole near 6 kHz. 2600 um2 over the block's n-well; bottom
* plate (metal3) on vdd. Magic gives the top plate (pg) ~7.5 fF to the substrate even over the
* well, and each fF on pg costs VREF/VDD at 1 kHz ~0.17 dB; pg on the bottom plate gave 12.5 fF
* (doc/notes.md 30). None on pc: 30 or 60 um there moved nothing
* five equal units of 26 x 20 um: one cap_mim_m3_1 is at most 30 um a side in the kit
XCP1   pg    vdd   sky130_fd_pr__cap_mim_m3_1 W=26 L=20 MF=1
XCP2   pg    vdd   sky130_fd_pr__cap_mim_m3_1 W=26 L=20 MF=1
XCP3   pg    vdd   sky130_fd_pr__cap_mim_m3_1 W=26 L=20 MF=1
XCP4   pg    vdd   sky130_fd_pr__cap_mim_m3_1 W=26 L=20 MF=1
XCP5   pg    vdd   sky130_fd_pr__cap_mim_m3_1 W=26 L=20 MF=1

*--- wire loads: extracted from layout/cil_mirror.py (signoff/cil_mirror.toml), none estimated here
.ends cil_mirror

*-----------------------------------------------------------------------------------------------
* PMOS unit: pfet_01v8 W 2 L 8 (16 um2), in its junction forms
*-----------------------------------------------------------------------------------------------
* as drawn (layout/cil_mirror.py) and as Magic extracts it, gate edge in the perimeter:
* shared strip 0.85 um between two gates, half a side (0.85 um2, 2.85 um); contacted end
* 0.29 x 2 um (0.58 um2, 4.58 um); checked against Magic's extraction
* (signoff extract signoff/cil_mirror.toml cil_mirror)
* shared both sides, inside a string
.subckt mir_pu d g s vdd
XM     d     g     s     vdd   sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.85 as=0.85 pd=2.85 ps=2.85
.ends mir_pu
* contacted drain: a string's drain end
.subckt mir_pd d g s vdd
XM     d     g     s     vdd   sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.85 pd=4.58 ps=2.85
.ends mir_pd
* contacted source: a string's source end
.subckt mir_ps d g s vdd
XM     d     g     s     vdd   sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.85 as=0.58 pd=2.85 ps=4.58
.ends mir_ps
* contacted both sides: a parallel unit
.subckt mir_pc d g s vdd
XM     d     g     s     vdd   sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends mir_pc

* NMOS unit nfet_01v8 W 1 L 4, contacted both sides (the sink cascode)
.subckt mir_nc d g s vss
XM     d     g     s     vss   sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mir_nc

*-----------------------------------------------------------------------------------------------
* groups of units
*-----------------------------------------------------------------------------------------------
* mirror device: two strings of four
.subckt mir_dev d g s vdd
XA1    d     g     a1    vdd   mir_pd
XA2    a1    g     a2    vdd   mir_pu
XA3    a2    g     a3    vdd   mir_pu
XA4    a3    g     s     vdd   mir_ps
XB1    d     g     b1    vdd   mir_pd
XB2    b1    g     b2    vdd   mir_pu
XB3    b2    g     b3    vdd   mir_pu
XB4    b3    g     s     vdd   mir_ps
.ends mir_dev
* cascode: four in parallel
.subckt mir_p4 d g s vdd
XU1    d     g     s     vdd   mir_pc
XU2    d     g     s     vdd   mir_pc
XU3    d     g     s     vdd   mir_pc
XU4    d     g     s     vdd   mir_pc
.ends mir_p4
* bias string, middle four: uncontacted
.subckt mir_s4 d g s vdd
XU1    d     g     a1    vdd   mir_pu
XU2    a1    g     a2    vdd   mir_pu
XU3    a2    g     a3    vdd   mir_pu
XU4    a3    g     s     vdd   mir_pu
.ends mir_s4
* bias string, top four: contacted at pc
.subckt mir_s4d d g s vdd
XU1    d     g     a1    vdd   mir_pd
XU2    a1    g     a2    vdd   mir_pu
XU3    a2    g     a3    vdd   mir_pu
XU4    a3    g     s     vdd   mir_pu
.ends mir_s4d
* bias string, bottom four: contacted at vdd
.subckt mir_s4s d g s vdd
XU1    d     g     a1    vdd   mir_pu
XU2    a1    g     a2    vdd   mir_pu
XU3    a2    g     a3    vdd   mir_pu
XU4    a3    g     s     vdd   mir_ps
.ends mir_s4s
