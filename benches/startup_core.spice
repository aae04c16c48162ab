*-------------------------------------------------------------------------------
* startup_core.spice   power-up netlist of the start-up benches
*-------------------------------------------------------------------------------
* Not a deck: benches/startup.sp and benches/startup_otp.sp include it. A run
* whose final VREF is outside the map's window, whose supply current is below
* half the design's, whose ns is not on, or whose register is still busy at the
* end, has not started: 99 ms (R2, R24).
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
* OTP of the bench: otp 0 blank, 1 programmed with code 20, 2 never answering
.param otp=0
Vs1    sel1   0      {otp == 2 ? vdd : 0}
Vs0    sel0   0      {otp == 1 ? vdd : 0}
* clk, addr, we and wdata come from the deck that includes this file
.model bus_in   adc_bridge(in_low={vdd/2} in_high={vdd/2})
Abus   [por_n clk sel1 sel0 a1 a0 we w7 w6 w5 w4 w3 w2 w1 w0] [dpor dclk ds1 ds0 da1 da0 dwe dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] bus_in

*---- trim register and OTP ----------------------------------------------------
* rtl/gostrim_trim.sv with the bench's OTP models in Icarus (make cosim)
* vectors from their MSB: {por_n, clk, sel, addr, we, wdata} in, {rdata, pd, byp} out
* ivlng starts every input at 0, so por_n falls from x at time 0: the reset.
* Its outputs leave Icarus at 1 ns but reach SPICE at the first time step
* (20 ns, vdd under 1 mV), where d_cosim warns of an impossible delay.
.model trim_reg d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/gostrim_trim_cosim.vvp"]
Atrim  [dpor dclk ds1 ds0 da1 da0 dwe dw7 dw6 dw5 dw4 dw3 dw2 dw1 dw0] [dr7 dr6 dr5 dr4 dr3 dr2 dr1 dr0 dpd dq5 dq4 dq3 dq2 dq1 dq0] trim_reg
* fixed levels, 1 ns edges: they drive only the buffers' inputs
.model byp_out  dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n)
Abyp   [dpd dq5 dq4 dq3 dq2 dq1 dq0] [qpd q5 q4 q3 q2 q1 q0] byp_out
* STATUS.BUSY read out, for the end of the run
Abusy  [dr4] [busy] byp_out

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
* pd = CTRL.pd, through the same stage
Xapd   qpd    0      0      vdl    vdl    npd    sky130_fd_sc_hd__inv_1
Xbpd   npd    0      0      vdl    vdl    pd     sky130_fd_sc_hd__inv_1

