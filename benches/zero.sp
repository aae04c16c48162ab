* GOSTRIM zero-state bench: a start with no supply event and no kick
*-------------------------------------------------------------------------------
* zero.sp   start from the zero state at a steady supply (review R26)
*-------------------------------------------------------------------------------
* pg and pc at vdd, ng, ns and vref at vss by .ic (no uic: the operating point
* is solved with them held, so every other node and capacitor starts consistent
* with them), released at t = 0; no ramp, no kick. The run is void unless vref
* and the macro's current start at their off values (kit notes). The supply
* comes through 10 ohm; byp at the reset code and pd low through the kit's
* inverters (benches/gen/map.spice).
.include $ROOT/cells/gostrim.spice
.include $ROOT/benches/gen/map.spice
.param cext=1f
Vsrc   vs     0      {vdd}
Rsrc   vs     vdd    10
* the macro's own ammeter
Vim    vdd    vdm    0
X1     vdm    0      vref b0 b1 b2 b3 b4 b5 pd gostrim
Cext   vref   0      {cext}
.ic v(x1.pg)={vdd} v(x1.pc)={vdd} v(x1.ng)=0 v(x1.ns)=0 v(vref)=0
.csparam vnom = {vdd}

.control
set num_threads=1
let ev   = 1
let tevc = 0
let tend = 3m
let tmx  = 2u
.include $ROOT/benches/supply_meas.spice
.endc
.end
