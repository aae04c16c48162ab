* GOSTRIM stranded-band bench: the state after a dip, ng set across the band (review R35; a record)
*-------------------------------------------------------------------------------
* strand.sp   start from a stranded loop at a steady supply (not a row)
*-------------------------------------------------------------------------------
* The state a 0.6 V dip at -20 C leaves (review R30): pg back at vdd - 0.78 V, ns at 0.25 V, vref
* at 0.52 V, and ng at the bench parameter ngic, held by .ic (no uic) and released at t = 0. The
* review's band runs ngic = 0.32, 0.40, 0.45 and 0.48 V (make strand, doc/design.md, section 17).
* The supply comes through 10 ohm; byp at the reset code and pd low through the kit's inverters.
.include $ROOT/cells/gostrim.spice
.include $ROOT/benches/gen/map.spice
.param cext=1f
.param ngic=0.40
Vsrc   vs     0      {vdd}
Rsrc   vs     vdd    10
* the macro's own ammeter
Vim    vdd    vdm    0
X1     vdm    0      vref b0 b1 b2 b3 b4 b5 pd gostrim
Cext   vref   0      {cext}
.ic v(x1.pg)={vdd - 0.78} v(x1.ng)={ngic} v(x1.ns)=0.25 v(vref)=0.52
.csparam vnom = {vdd}

.control
set num_threads=1
* ev 0: not the zero state, so supply_meas.spice skips its zero-state check
let ev   = 0
let tevc = 0
let tend = 3m
let tmx  = 2u
.include $ROOT/benches/supply_meas.spice
.endc
.end
