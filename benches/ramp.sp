* GOSTRIM ramp bench: power-up from a slow supply ramp (record, not a row)
*-------------------------------------------------------------------------------
* ramp.sp   start-up from a supply ramp of any length
*-------------------------------------------------------------------------------
* The locked start-up row uses a 100 us ramp; this deck takes the ramp time as
* a parameter for the 10 ms and 100 ms records (doc/design.md). byp at the
* map's reset code, pd low. Settling is judged from the ramp's end; a run whose
* final VREF, supply current or ns is off has not started: 99 ms (R2).
.include $ROOT/cells/gostrim.spice
.include $ROOT/benches/gen/map.spice
.param cext=5p
.param tramp=10m
.csparam tr = {tramp}
.csparam tend = {tramp + 3m}
Vdd    vdd    0      pwl(0 0 {tramp} {vdd})
X1     vdd    0      vref b0 b1 b2 b3 b4 b5 pd gostrim
Cext   vref   0      {cext}

.control
set num_threads=1
save v(vref) v(x1.ns) i(Vdd) i(Vdl)
let tstep = tr/2000
if tstep gt 2u
  let tstep = 2u
end
tran $&tstep $&tend 0 $&tstep
let tq = tend - 10u
let t0 = tend - 0.5m
meas tran vf    find v(vref)  at=$&tq
meas tran nse   find v(x1.ns) at=$&tq
meas tran iavg  avg i(Vdd) from=$&t0 to=$&tend
meas tran ilog  avg i(Vdl) from=$&t0 to=$&tend
meas tran vpeak max v(vref)
meas tran sppk  max
let idd = -iavg - ilog
let out = abs(v(vref) - vf) gt 0.01*vf
let tlast = vecmax(time*out)
let ok = (vf gt vref_lo) & (vf lt vref_hi) & (idd gt 20e-9) & (nse gt 0.45)
if ok
  let sms = (tlast - tr)*1000
  let os = 100*(vpeak - vf)/vf
else
  let sms = 99
  let os = 999
end
* a start before the ramp's end counts from the end: negative is early
echo "settle_after_ramp_ms = $&sms"
echo "overshoot_pct = $&os"
echo "vref_final_v = $&vf"
.endc
.end
