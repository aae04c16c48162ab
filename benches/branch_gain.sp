branch_gain: out_branch's gain against cil_mirror's diode current
*-----------------------------------------------------------------------------------------------
* branch_gain.sp   out_branch gain a against the mirror diode's current
*-----------------------------------------------------------------------------------------------
* a = I(vref) / I(diode): the drawn out_branch (its extraction under signoff/out_branch.toml)
* copies the current of cil_mirror's diode branch (schematic, included below), wired as in
* cells/gostrim.spice. The diode, pg, takes its design current: half the map's load current
* (trim/map.json i_load_a 12.81 nA = a x 6.4 nA, a = 2). The mirror's other drains are held where
* the core holds them: ng and ns at their operating points, db sunk by a current equal to a CIL
* branch (core_array's SK is a copy of N1 at ng); vref held at the operating point's VREF.
* Operating point: the whole macro's schematic at tt, 27 C, 1.8 V, code 32 (a direct ngspice op):
* ng 0.436 V, ns 0.725 V, VREF 0.749 V, pg 0.858 V, pc 0.717 V; held here at every corner. ng and
* ns set only the other branches' drains and the sink cascode's gate, not the diode or out_branch.
.include $ROOT/cells/cil_mirror.spice
.param iload = 12.81n
.param idio  = {iload/2}
.param vvref = 0.75
Vdd   vdd  0    {vdd}
Xmir  vdd  0    pg   pc   ng   pg   ns   db   cil_mirror
Xout  vdd  pg   pc   vref ma   out_branch
* the diode's current out of pg (d2 = pg) through an ammeter, the bias branch's out of db
Vdio  pg   pgi  0
Idio  pgi  0    {idio}
Idb   db   0    {idio}
Vng   ng   0    0.44
Vns   ns   0    0.73
* vref held; out_branch's current flows into it
Vref  vref 0    {vvref}

.control
set num_threads=1
op
let iout = i(vref)
let a = iout / i(vdio)
let iout_na = iout * 1e9
let vsd_ma = v(vdd) - v(ma)
let vpg = v(pg)
let vpc = v(pc)
echo "a = $&a"
echo "iout_na = $&iout_na"
echo "vsd_ma = $&vsd_ma"
echo "pg = $&vpg"
echo "pc = $&vpc"
.endc
.end
