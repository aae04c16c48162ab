* GOSTRIM startup_otp bench: power-up with a programmed OTP, against a static drive
*-------------------------------------------------------------------------------
* startup_otp.sp   the OTP's code loaded and VREF as its static drive
*-------------------------------------------------------------------------------
.include $ROOT/benches/startup_core.spice
.include $ROOT/benches/startup_bus.spice

.param otp=1

*---- static drive of the OTP's code, beside it -------------------------------
* a second macro with code 20 tied through the kit's inverters on their own
* ammeter: the register-driven VREF must equal it (review R24)
X2     vdd    0      vref2 s0 s1 s2 s3 s4 s5 spd gostrim
Cext2  vref2  0      {cext}
Vdl2   vdd    vdl2   0
Xs0    0      0      0      vdl2   vdl2   s0     sky130_fd_sc_hd__inv_1
Xs1    0      0      0      vdl2   vdl2   s1     sky130_fd_sc_hd__inv_1
Xs2    vdd    0      0      vdl2   vdl2   s2     sky130_fd_sc_hd__inv_1
Xs3    0      0      0      vdl2   vdl2   s3     sky130_fd_sc_hd__inv_1
Xs4    vdd    0      0      vdl2   vdl2   s4     sky130_fd_sc_hd__inv_1
Xs5    0      0      0      vdl2   vdl2   s5     sky130_fd_sc_hd__inv_1
Xspd   vdl2   0      0      vdl2   vdl2   spd    sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vref) v(vref2) v(x1.ns) i(Vdd) i(Vdl) v(vdd) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(x1.xsu.en) v(x1.pg) v(busy) v(pd)
tran 2u 6m
meas tran vfinal find v(vref) at=5.99m
meas tran iavg avg i(Vdd) from=5m to=6m
meas tran ilog avg i(Vdl) from=5m to=6m
meas tran nsfinal find v(x1.ns) at=5.99m
meas tran vddend find v(vdd) at=5.99m
meas tran busyend find v(busy) at=5.99m
let vf = vfinal
let vh = vddend/2
let out = abs(v(vref) - vf) gt 0.01*vf
let tlast = vecmax(time*out)
* macro only: the byp and pd buffers draw through Vdl
let idd = -iavg - ilog
* a register still busy at the end has not loaded: the run fails (R24)
let busy_end = busyend gt vh
let ok = (vf gt vref_lo) & (vf lt vref_hi) & (idd gt 20e-9) & (nsfinal gt 0.45) & (busy_end eq 0)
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
echo "busy_end = $&busy_end"
* overshoot: peak VREF above the final value; a run that has not started prints 999 %
meas tran vpeak max v(vref)
if ok
  let ospct = 100*(vpeak - vf)/vf
else
  let ospct = 999
end
echo "overshoot_pct = $&ospct"
* release: the last time en is high, against pg's first crossing of its
* final value; negative = let go before pg got there (printed, review R27)
meas tran pgfin find v(x1.pg) at=5.99m
let pgx = time + 1*(v(x1.pg) gt pgfin)
let tpg = vecmin(pgx)
let ten = vecmax(time*(v(x1.xsu.en) gt vh))
let rel_ms = (ten - tpg)*1000
if tpg gt 0.9
  let rel_ms = 99
end
echo "release_after_pg_ms = $&rel_ms"
* the load this run carried, read from the element
let cext_pf = @cext[capacitance]*1e12
echo "cext_pf = $&cext_pf"
*---- code on the analog byp nets ----------------------------------------------
* bit k set where byp k is low (byp = NOT code), at the run's end
meas tran byp0 find v(b0) at=5.99m
meas tran byp1 find v(b1) at=5.99m
meas tran byp2 find v(b2) at=5.99m
meas tran byp3 find v(b3) at=5.99m
meas tran byp4 find v(b4) at=5.99m
meas tran byp5 find v(b5) at=5.99m
meas tran pdend find v(pd) at=5.99m
let code = (byp0 lt vh) + 2*(byp1 lt vh) + 4*(byp2 lt vh) + 8*(byp3 lt vh) + 16*(byp4 lt vh) + 32*(byp5 lt vh)
echo "byp_code = $&code"
let pd_end = pdend gt vh
echo "pd_end = $&pd_end"
*---- the programmed OTP's code against its static drive (otp 1) ----------------
meas tran vstat find v(vref2) at=5.99m
let vs_diff_mv = abs(vf - vstat)*1000
echo "static_diff_mv = $&vs_diff_mv"
.endc
.end
