*-----------------------------------------------------------------------------------------------
* mirror.sp   branch currents of cil_mirror alone against its diode's
*-----------------------------------------------------------------------------------------------
* As in the macro: d2 tied to pg (N2's branch is the cascoded diode), a sink of the design
* current from pg. ng and ns held at the macro's operating point at tt, 1.8 V, 27 C (schematic
* run of cells/gostrim.spice: ng 0.436 V, ns 0.725 V; 0.37-0.50 and 0.70-0.75 V over ss_cold
* and ff_hot): the cascodes hold the mirror drains, so the held values matter little.
* db: a sink of one branch current, as core_array's SK (a copy of N1) draws, which sets the
* cascode bias string and KC at their ~6.4 nA. The design current: trim/map.json's load current
* 12.81 nA = 2 x a branch (benches/array.sp).
* Figures: ratio = I(ng)/I(diode), then I(ns)/I(diode) (N1's branch, N3's branch); vsd_mv, the
* least VSD of the three mirror devices; pg and pc.
.param iload = 12.81n
.param ibr   = {iload/2}
Vdd   vdd  0    {vdd}
X1    vdd  0    pg   pc   ng   pg   ns   db   cil_mirror
* diode branch at the design current
Ipg   pg   0    {ibr}
* N1 and N3 branch drains held; their sources read the branch currents
Vng   ng   0    0.436
Vns   ns   0    0.725
* the cascode bias returns through core_array's sink
Idb   db   0    {ibr}

.control
set num_threads=1
op
let idio = @ipg[dc]
let r1 = i(vng)/idio
let r3 = i(vns)/idio
let vsd1 = v(vdd) - v(x1.m1)
let vsd2 = v(vdd) - v(x1.m2)
let vsd3 = v(vdd) - v(x1.m3)
let vsdm = vsd1
if vsd2 lt vsdm
  let vsdm = vsd2
end
if vsd3 lt vsdm
  let vsdm = vsd3
end
let vsdm = 1000*vsdm
let vpg = v(pg)
let vpc = v(pc)
echo "ratio = $&r1"
echo "ratio = $&r3"
echo "ratio_n1 = $&r1"
echo "ratio_n3 = $&r3"
echo "vsd_mv = $&vsdm"
echo "pg = $&vpg"
echo "pc = $&vpc"
.endc
.end
