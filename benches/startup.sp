* GOSTRIM startup bench: whole-circuit power-up from a 100 us supply ramp
*-------------------------------------------------------------------------------
* startup.sp   power-up from a 100 us ramp, settle time
*-------------------------------------------------------------------------------
* A run whose final VREF is outside the map's window, whose supply current is
* below half the design's, or whose ns is not on, has not started: 99 ms (R2).
.include $ROOT/cells/gostrim.spice
.include $ROOT/benches/gen/map.spice
.param cext=5p
Vdd vdd 0 pwl(0 0 100u {vdd})
X1 vdd 0 vref b0 b1 b2 b3 b4 b5 gostrim
* external load on vref: 5 pF datasheet maximum by default
Cext vref 0 {cext}
.control
set num_threads=1
save v(vref) v(x1.ns) i(Vdd) i(Vdl)
tran 2u 6m
meas tran vfinal find v(vref) at=5.99m
meas tran iavg avg i(Vdd) from=5m to=6m
meas tran ilog avg i(Vdl) from=5m to=6m
meas tran nsfinal find v(x1.ns) at=5.99m
let vf = vfinal
let out = abs(v(vref) - vf) gt 0.01*vf
let tlast = vecmax(time*out)
* macro only: the byp inverters draw through Vdl
let idd = -iavg - ilog
let ok = (vf gt vref_lo) & (vf lt vref_hi) & (idd gt 20e-9) & (nsfinal gt 0.45)
if ok
  let sms = tlast*1000
else
  let sms = 99
end
echo "settle_ms = $&sms"
echo "vref_final_v = $&vf"
let idd_na = idd*1e9
echo "idd_final_na = $&idd_na"
echo "started = $&ok"
* the load this run carried, read from the element
let cext_pf = @cext[capacitance]*1e12
echo "cext_pf = $&cext_pf"
set wr_singlescale
wrdata startup_wave.txt v(vref)
.endc
.end
