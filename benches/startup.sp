* GOSTRIM startup bench: whole-circuit power-up from a 100 us supply ramp
*-------------------------------------------------------------------------------
* startup.sp   power-up from a 100 us ramp, settle time
*-------------------------------------------------------------------------------
* A run whose final VREF is outside the map's window, whose supply current is
* below half the design's, or whose ns is not on, has not started: 99 ms (R2).
.include $ROOT/cells/gostrim.spice
.include $ROOT/benches/gen/window.spice
.param cext=5p
Vdd    vdd    0      pwl(0 0 100u {vdd})
X1     vdd    0      vref b0 b1 b2 b3 b4 b5 pd gostrim
* external load on vref: 5 pF datasheet maximum by default
Cext   vref   0      {cext}

*---- register bus -------------------------------------------------------------
* power-on reset low through the ramp, released 50 us after it ends
Vpor   por_n  0      pwl(0 0 150u 0 151u {vdd})
* bus idle: clock held low, no write
Vclk   clk    0      0
Vwe    we     0      0
Vwd    wd     0      0
.model bus_in   adc_bridge(in_low={vdd/2} in_high={vdd/2})
Abus   [por_n clk we wd wd wd wd wd wd] [dpor dclk dwe dw5 dw4 dw3 dw2 dw1 dw0] bus_in

*---- trim register ------------------------------------------------------------
* rtl/gostrim_trim.sv in Icarus (make cosim) drives byp (R7)
* vectors from their MSB: {por_n, clk, we, wdata[5:0]} in, byp[5:0] out
* ivlng starts every input at 0, so por_n falls from x at time 0: the reset.
* Its byp leaves Icarus at time 0 but reaches SPICE at the first time step
* (20 ns, vdd under 1 mV), where d_cosim warns of an impossible delay.
.model trim_reg d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gostrim_trim_cosim.vvp"]
Atrim  [dpor dclk dwe dw5 dw4 dw3 dw2 dw1 dw0] [dq5 dq4 dq3 dq2 dq1 dq0] trim_reg
* fixed levels, 1 ns edges: they drive only the buffers' inputs
.model byp_out  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
Abyp   [dq5 dq4 dq3 dq2 dq1 dq0] [q5 q4 q3 q2 q1 q0] byp_out

*---- output buffer: two kit inverters a bit -----------------------------------
* vdl is vdd through the ammeter Vdl, so the supply figure stays the macro's own
Vdl    vdd    vdl    0
Xa0    q0     0      0      vdl    vdl    n0     sky130_fd_sc_hd__inv_1
Xa1    q1     0      0      vdl    vdl    n1     sky130_fd_sc_hd__inv_1
Xa2    q2     0      0      vdl    vdl    n2     sky130_fd_sc_hd__inv_1
Xa3    q3     0      0      vdl    vdl    n3     sky130_fd_sc_hd__inv_1
Xa4    q4     0      0      vdl    vdl    n4     sky130_fd_sc_hd__inv_1
Xa5    q5     0      0      vdl    vdl    n5     sky130_fd_sc_hd__inv_1
Xb0    n0     0      0      vdl    vdl    b0     sky130_fd_sc_hd__inv_1
Xb1    n1     0      0      vdl    vdl    b1     sky130_fd_sc_hd__inv_1
Xb2    n2     0      0      vdl    vdl    b2     sky130_fd_sc_hd__inv_1
Xb3    n3     0      0      vdl    vdl    b3     sky130_fd_sc_hd__inv_1
Xb4    n4     0      0      vdl    vdl    b4     sky130_fd_sc_hd__inv_1
Xb5    n5     0      0      vdl    vdl    b5     sky130_fd_sc_hd__inv_1
* pd low (CTRL.pd = 0): one kit inverter, input high
Xpd    vdl    0      0      vdl    vdl    pd     sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vref) v(x1.ns) i(Vdd) i(Vdl) v(vdd) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(x1.xsu.sp)
tran 2u 6m
meas tran vfinal find v(vref) at=5.99m
meas tran iavg avg i(Vdd) from=5m to=6m
meas tran ilog avg i(Vdl) from=5m to=6m
meas tran nsfinal find v(x1.ns) at=5.99m
let vf = vfinal
let out = abs(v(vref) - vf) gt 0.01*vf
let tlast = vecmax(time*out)
* macro only: the byp buffers draw through Vdl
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
* overshoot: peak VREF above the final value; a run that has not started prints 999 %
meas tran vpeak max v(vref)
meas tran sppeak max v(x1.xsu.sp)
if ok
  let ospct = 100*(vpeak - vf)/vf
else
  let ospct = 999
end
echo "overshoot_pct = $&ospct"
echo "sp_peak_v = $&sppeak"
* the load this run carried, read from the element
let cext_pf = @cext[capacitance]*1e12
echo "cext_pf = $&cext_pf"
*---- code on the analog byp nets ----------------------------------------------
* bit k set where byp k is low (byp = NOT code), at the run's end
meas tran vddend find v(vdd) at=5.99m
meas tran byp0 find v(b0) at=5.99m
meas tran byp1 find v(b1) at=5.99m
meas tran byp2 find v(b2) at=5.99m
meas tran byp3 find v(b3) at=5.99m
meas tran byp4 find v(b4) at=5.99m
meas tran byp5 find v(b5) at=5.99m
let vh = vddend/2
let code = (byp0 lt vh) + 2*(byp1 lt vh) + 4*(byp2 lt vh) + 8*(byp3 lt vh) + 16*(byp4 lt vh) + 32*(byp5 lt vh)
echo "reset_code = $&code"
set wr_singlescale
wrdata startup_wave.txt v(vref)
.endc
.end
