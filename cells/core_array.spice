*-----------------------------------------------------------------------------------------------
* core_array.spice   CIL source and trim load, drawn unit array
*-----------------------------------------------------------------------------------------------
* Ports: vss ng d2 ns db vref byp0..byp5 (byp[k] = NOT code[k], trim/map.json). The NMOS cascodes
* take ns as their gate, so the architecture's nc is ns here.
* Segmentation as drawn (layout/core_array.py): series strings on shared diffusion, one segment a
* row piece, contacted at its ends only; every unit its own instance, never m=.
* Junction areas by position, Magic's split: shared strip 0.85 um, half to each side (0.425 um2,
* 1.85 um with the gate edge); contacted end 0.29 um (0.29 um2, 2.58 um).

.subckt core_array vss ng d2 ns db vref byp0 byp1 byp2 byp3 byp4 byp5
*-----------------------------------------------------------------------------------------------
* CIL pair, centre rows
*-----------------------------------------------------------------------------------------------
* N1: 2 units, diode through NC1, at the array's centre
XN1a   n1d  ng   vss  vss  core_nc
XN1b   n1d  ng   vss  vss  core_nc
* NC1, NC2: cascodes on ns, hold N2's drain off vdd
XNC1a  ng   ns   n1d  vss  core_nc
XNC1b  ng   ns   n1d  vss  core_nc
XNC2a  d2   ns   n2d  vss  core_nc
XNC2b  d2   ns   n2d  vss  core_nc
* N2: 16 units, 8x N1 for UT*ln(8) at nx
XN2a   n2d  ng   nx   vss  core_nc
XN2b   n2d  ng   nx   vss  core_nc
XN2c   n2d  ng   nx   vss  core_nc
XN2d   n2d  ng   nx   vss  core_nc
XN2e   n2d  ng   nx   vss  core_nc
XN2f   n2d  ng   nx   vss  core_nc
XN2g   n2d  ng   nx   vss  core_nc
XN2h   n2d  ng   nx   vss  core_nc
XN2i   n2d  ng   nx   vss  core_nc
XN2j   n2d  ng   nx   vss  core_nc
XN2k   n2d  ng   nx   vss  core_nc
XN2l   n2d  ng   nx   vss  core_nc
XN2m   n2d  ng   nx   vss  core_nc
XN2n   n2d  ng   nx   vss  core_nc
XN2o   n2d  ng   nx   vss  core_nc
XN2p   n2d  ng   nx   vss  core_nc
* sink of the cascode-bias branch: 2 units at ng, N1's current (review R5)
XSKa   db   ng   vss  vss  core_nc
XSKb   db   ng   vss  vss  core_nc

*-----------------------------------------------------------------------------------------------
* self-cascode, four rows about the centre
*-----------------------------------------------------------------------------------------------
* N3: 40 series units, diode, iF3 ~ 3
XN3a   ns   ns   n3a  vss  core_s10
XN3b   n3a  ns   n3b  vss  core_s10
XN3c   n3b  ns   n3c  vss  core_s10
XN3d   n3c  ns   nx   vss  core_s10
* N4: 35 series units, carries UT*ln(8)
XN4a   nx   ns   n4a  vss  core_s9
XN4b   n4a  ns   n4b  vss  core_s9
XN4c   n4b  ns   n4c  vss  core_s8
XN4d   n4c  ns   vss  vss  core_s9

*-----------------------------------------------------------------------------------------------
* load string, vref down to vss (order in trim/map.json)
*-----------------------------------------------------------------------------------------------
* N0: 38 units = 1 + 1 + 4 + 4 + 8 + 20
XL0a   vref vref n0a  vss  core_nc
XL0b   n0a  vref n0b  vss  core_nc
XL0c   n0b  vref n0c  vss  core_s4
XL0d   n0c  vref n0d  vss  core_s4
XL0e   n0d  vref n0e  vss  core_s8
XL0f   n0e  vref t6   vss  core_s20
* trim groups, MSB on top; each ends at the array's edge beside its switch
XG5a   t6   vref g5a  vss  core_s20
XG5b   g5a  vref t5   vss  core_s12
XG4    t5   vref t4   vss  core_s16
XG3a   t4   vref g3a  vss  core_s4
XG3b   g3a  vref t3   vss  core_s4
XG2    t3   vref t2   vss  core_s4
XG1a   t2   vref g1a  vss  core_nc
XG1b   g1a  vref t1   vss  core_nc
XG0    t1   vref vss  vss  core_nc
* bypass switches, not units: L 0.5 for low leakage open at 80 C, a few kohm closed;
* contacted ends 0.36 um x 0.42 um (0.1512 um2, 1.56 um)
XS5    t6   byp5 t5   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
XS4    t5   byp4 t4   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
XS3    t4   byp3 t3   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
XS2    t3   byp2 t2   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
XS1    t2   byp1 t1   vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1512 as=0.1512 pd=1.56 ps=1.56
XS0    t1   byp0 vss  vss  sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1512 as=0.1512 pd=1.56 ps=1.56

*-----------------------------------------------------------------------------------------------
* dummy ring: 2 rows of 22 and 2 columns of 10, all at vss
*-----------------------------------------------------------------------------------------------
XDa    vss  core_d8
XDb    vss  core_d8
XDc    vss  core_d8
XDd    vss  core_d8
XDe    vss  core_d8
XDf    vss  core_d8
XDg    vss  core_d8
XDh    vss  core_d8
.ends core_array

*-----------------------------------------------------------------------------------------------
* NMOS unit: nfet_01v8 W 1 L 4 (S_u 0.25), in its junction forms
*-----------------------------------------------------------------------------------------------
* W 1 L 4: ~4 pF of load gates on vref, zero-TC iF at ~13 nA (doc/design.md)
* shared both sides
.subckt core_nu d g s vss
XM     d    g    s    vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.425 as=0.425 pd=1.85 ps=1.85
.ends core_nu
* contacted drain: a segment's top
.subckt core_nd d g s vss
XM     d    g    s    vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29  as=0.425 pd=2.58 ps=1.85
.ends core_nd
* contacted source: a segment's bottom
.subckt core_ns d g s vss
XM     d    g    s    vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.425 as=0.29  pd=1.85 ps=2.58
.ends core_ns
* contacted both sides: a parallel unit, a one-unit segment
.subckt core_nc d g s vss
XM     d    g    s    vss  sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29  as=0.29  pd=2.58 ps=2.58
.ends core_nc

*-----------------------------------------------------------------------------------------------
* series segments: contacted ends, shared strips inside
*-----------------------------------------------------------------------------------------------
.subckt core_u2 d g s vss
XA     d    g    m    vss  core_nu
XB     m    g    s    vss  core_nu
.ends core_u2
.subckt core_u4 d g s vss
XA     d    g    m    vss  core_u2
XB     m    g    s    vss  core_u2
.ends core_u4
.subckt core_u8 d g s vss
XA     d    g    m    vss  core_u4
XB     m    g    s    vss  core_u4
.ends core_u8
.subckt core_u16 d g s vss
XA     d    g    m    vss  core_u8
XB     m    g    s    vss  core_u8
.ends core_u16
.subckt core_s4 d g s vss
XT     d    g    a    vss  core_nd
XA     a    g    b    vss  core_u2
XB     b    g    s    vss  core_ns
.ends core_s4
.subckt core_s8 d g s vss
XT     d    g    a    vss  core_nd
XA     a    g    b    vss  core_u4
XB     b    g    c    vss  core_u2
XC     c    g    s    vss  core_ns
.ends core_s8
.subckt core_s9 d g s vss
XT     d    g    a    vss  core_nd
XA     a    g    b    vss  core_u4
XB     b    g    c    vss  core_u2
XC     c    g    e    vss  core_nu
XE     e    g    s    vss  core_ns
.ends core_s9
.subckt core_s10 d g s vss
XT     d    g    a    vss  core_nd
XA     a    g    b    vss  core_u8
XB     b    g    s    vss  core_ns
.ends core_s10
.subckt core_s12 d g s vss
XT     d    g    a    vss  core_nd
XA     a    g    b    vss  core_u8
XB     b    g    c    vss  core_u2
XC     c    g    s    vss  core_ns
.ends core_s12
.subckt core_s16 d g s vss
XT     d    g    a    vss  core_nd
XA     a    g    b    vss  core_u8
XB     b    g    c    vss  core_u4
XC     c    g    e    vss  core_u2
XE     e    g    s    vss  core_ns
.ends core_s16
.subckt core_s20 d g s vss
XT     d    g    a    vss  core_nd
XA     a    g    b    vss  core_u16
XB     b    g    c    vss  core_u2
XC     c    g    s    vss  core_ns
.ends core_s20

* eight dummy units, every terminal at vss
.subckt core_d8 vss
XA     vss  vss  vss  vss  core_nc
XB     vss  vss  vss  vss  core_nc
XC     vss  vss  vss  vss  core_nc
XD     vss  vss  vss  vss  core_nc
XE     vss  vss  vss  vss  core_nc
XF     vss  vss  vss  vss  core_nc
XG     vss  vss  vss  vss  core_nc
XH     vss  vss  vss  vss  core_nc
.ends core_d8
