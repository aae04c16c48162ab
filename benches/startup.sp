* GOSTRIM startup bench: whole-circuit power-up from a 100 us supply ramp (spec row startup)
* settle_ms: time from the start of the ramp until VREF stays within 1 % of its final value (at
* 6 ms). A run whose final VREF lies outside the design window (trim/map.json), whose supply
* current is below half the design's, or whose ns is not on, has not started: it prints 99 ms,
* a time past the limit (review R2).
* Load: 5 pF on vref, the largest external capacitance the datasheet allows (second review,
* case 2). byp: the reset code, from the map (benches/gen/map.spice).
.include $ROOT/cells/gostrim.spice
.include $ROOT/benches/gen/map.spice
Vdd vdd 0 pwl(0 0 100u {vdd})
X1 vdd 0 vref b0 b1 b2 b3 b4 b5 gostrim
Cext vref 0 5p
.control
set num_threads=1
save v(vref) v(x1.ns) i(Vdd)
tran 2u 6m
meas tran vfinal find v(vref) at=5.99m
meas tran iavg avg i(Vdd) from=5m to=6m
meas tran nsfinal find v(x1.ns) at=5.99m
let vf = vfinal
let out = abs(v(vref) - vf) gt 0.01*vf
let tlast = vecmax(time*out)
let idd = -iavg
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
* the capacitance that this run carried on vref, read from the element (own row startup_cext)
let cext_pf = @cext[capacitance]*1e12
echo "cext_pf = $&cext_pf"
set wr_singlescale
wrdata startup_wave.txt v(vref)
.endc
.end
