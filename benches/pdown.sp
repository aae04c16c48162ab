* GOSTRIM pdown bench: power-down, wake-up, pd pulse, rail step, release in the ramp
*-------------------------------------------------------------------------------
* pdown.sp   power-down current and wake-up, one mode case a run
*-------------------------------------------------------------------------------
* A run whose final VREF is outside the map's window, whose supply current is
* below half the design's, or whose ns is not on, has not started: 99 ms and
* 999 % (R2). A wake-up or pulse whose loop was off before pd rose is void alike.
.include $ROOT/cells/gostrim.spice
.include $ROOT/benches/gen/window.spice
.param cext=5p

*---- mode case ----------------------------------------------------------------
* case 1   power-up, 100 us ramp, pd held high
* case 2   wake-up: running, pd high 2 ms, released
* case 3   10 us pd pulse while running
* case 4   rail step in power-down, 1.95 to 1.4 V and back, 1 us
* case 5   pd released at 50 us of the 100 us ramp
.param   case = 2
.csparam mode = {case}
.csparam vnom = {vdd}
* running at t = 0
.param   run  = {case == 2 || case == 3}
* rail ends of the step
.param   vtop = {case == 4 ? 1.95 : vdd}
.param   vlow = {case == 4 ? 1.4  : vdd}
* pd input: high level, levels before, between and after its two edges, edge
* times (1 s: no fall in the run)
.param   vhi  = {case == 4 ? 1.95 : vdd}
.param   pd0  = {run ? 0 : vhi}
.param   pd2  = {case == 1 || case == 4 ? vhi : 0}
.param   tpr  = {case == 5 ? 20u : 50u}
.param   tpf  = {case == 2 ? 2.05m : case == 3 ? 60u : case == 5 ? 50u : 1}

*---- supply and macro ---------------------------------------------------------
* steady in 2 and 3; ramp in 1, 4, 5; the steps of 4 span the rail's two ends,
* whatever the corner's vdd
Vdd    vdd    0      pwl(0 {run ? vdd : 0} 100u {vtop} 1m {vtop} 1.001m {vlow} 1.999m {vlow} 2m {vtop})
* the macro's own ammeter
Vim    vdd    vdm    0
X1     vdm    0      vref b0 b1 b2 b3 b4 b5 pd gostrim
* external load on vref: 5 pF datasheet maximum by default
Cext   vref   0      {cext}
* running op in 2 and 3; the zero state at vdd = 0 in the others
.nodeset v(x1.ng)={run*0.43} v(x1.ns)={run*0.75} v(x1.pg)={run*0.75} v(vref)={run*0.75}

*---- register output stage: two kit inverters for pd, one a byp bit -----------
* vdl is vdd through the ammeter Vdl (benches/gen/byp.spice): these cells are
* the always-on logic's (R25); byp at the map's reset code, byp = NOT code
.include $ROOT/benches/gen/byp.spice
* pd: 5 ns edges at the first inverter's input
Vpi    pdi    0      pwl(0 {pd0} {tpr} {pd0} {tpr+5n} {vhi} {tpf} {vhi} {tpf+5n} {pd2})
Xp1    pdi    0      0      vdl    vdl    pdn0   sky130_fd_sc_hd__inv_1
Xp2    pdn0   0      0      vdl    vdl    pd     sky130_fd_sc_hd__inv_1

.control
set num_threads=1
echo "case = $&mode"
if (mode ne 1) & (mode ne 2) & (mode ne 3) & (mode ne 4) & (mode ne 5)
  echo "pdown bench: no mode case $&mode; the run is void"
  quit 1
end
* a failed measure leaves this in its vector
let nf     = -1e30
* supply floor of a started macro: half the design's
let ifloor = 20e-9
let vh     = vnom/2

*---- 1: power-up, pd held high ------------------------------------------------
* nodes settled 1 ms after the ramp; average over the next 1 ms
if mode = 1
  save v(vref) v(x1.ns) i(Vim) i(Vdl)
  tran 5u 2.1m 0 5u
  let mipd = nf
  let mlpd = nf
  let mns  = nf
  meas tran mipd avg i(Vim)    from=1.1m to=2.1m
  meas tran mlpd avg i(Vdl)    from=1.1m to=2.1m
  meas tran mns  find v(x1.ns) at=2.1m
  if (mipd eq nf) | (mlpd eq nf) | (mns eq nf)
    echo "pdown bench: a measure failed; the run is void"
    quit 1
  end
  let aft        = time gt 100u
  let vref_pd_mv = vecmax(v(vref)*aft)*1000
  let idd_pd_na  = mipd*1e9
  let ilog_pd_na = mlpd*1e9
  let ns_pd_mv   = mns*1000
  echo "idd_pd_na = $&idd_pd_na"
  echo "ilog_pd_na = $&ilog_pd_na"
  echo "vref_pd_mv = $&vref_pd_mv"
  echo "ns_pd_mv = $&ns_pd_mv"
end

*---- 2: wake-up ---------------------------------------------------------------
* pd up at 50 us, down at 2.05 ms; power-down figures over its last 1 ms
* 2 us steps for the slow tail: at 5 us the final value moved by 0.2 mV
if mode = 2
  save v(vref) v(x1.ns) v(pd) i(Vim) i(Vdl)
  tran 2u 4.55m 0 2u
  let tend = 4.55m
  let mipd = nf
  let mlpd = nf
  meas tran mipd avg i(Vim) from=1.05m to=2.05m
  meas tran mlpd avg i(Vdl) from=1.05m to=2.05m
  if (mipd eq nf) | (mlpd eq nf)
    echo "pdown bench: a measure failed; the run is void"
    quit 1
  end
  let win        = (time ge 1.05m) & (time le 2.05m)
  let vref_pd_mv = vecmax(v(vref)*win)*1000
  let idd_pd_na  = mipd*1e9
  let ilog_pd_na = mlpd*1e9
  echo "idd_pd_na = $&idd_pd_na"
  echo "ilog_pd_na = $&ilog_pd_na"
  echo "vref_pd_mv = $&vref_pd_mv"
  set tfig = wake_ms
  set ofig = wake_os_pct
end

*---- 3: 10 us pd pulse while running ------------------------------------------
* 1 us steps: ten on the pulse
if mode = 3
  save v(vref) v(x1.ns) v(pd) i(Vim)
  tran 1u 2.06m 0 1u
  let tend = 2.06m
  set tfig = pulse_ms
  set ofig = pulse_os_pct
end

*---- 4: rail step in power-down -----------------------------------------------
* 1.95 to 1.4 V at 1 ms, back at 2 ms; current from 2.5 to 3 ms, at 1.95 V
* the edges are breakpoints; 0.2 us steps moved the peaks by under 3 % at 4x the time
if mode = 4
  save v(vref) v(x1.ns) i(Vim)
  tran 1u 3m 0 1u
  let mipd = nf
  meas tran mipd avg i(Vim) from=2.5m to=3m
  if mipd eq nf
    echo "pdown bench: a measure failed; the run is void"
    quit 1
  end
  let aft          = time gt 100u
  let step_vref_mv = vecmax(v(vref)*aft)*1000
  let step_ns_mv   = vecmax(v(x1.ns)*aft)*1000
  let idd_pd_na    = mipd*1e9
  echo "step_vref_mv = $&step_vref_mv"
  echo "step_ns_mv = $&step_ns_mv"
  echo "idd_pd_na = $&idd_pd_na"
end

*---- 5: pd released in the ramp -----------------------------------------------
if mode = 5
  save v(vref) v(x1.ns) i(Vim)
  tran 2u 3m 0 2u
  let tend = 3m
  set tfig = ramp_ms
  set ofig = ramp_os_pct
end

*---- settling: 2, 3, 5 --------------------------------------------------------
* from pd's falling edge at the pin (2, 3), from the ramp's start (5)
if (mode = 2) | (mode = 3) | (mode = 5)
  let mvf  = nf
  let mnse = nf
  let mie  = nf
  let tlo  = tend - 0.5m
  meas tran mvf  find v(vref)  at=$&tend
  meas tran mnse find v(x1.ns) at=$&tend
  meas tran mie  avg  i(Vim)   from=$&tlo to=$&tend
  let ns0 = 1
  let t0  = 0
  if mode ne 5
    let mns0 = nf
    let mtpd = nf
    * just before pd's input rises
    meas tran mns0 find v(x1.ns) at=49u
    meas tran mtpd when v(pd)=$&vh fall=1
    if (mns0 eq nf) | (mtpd eq nf)
      echo "pdown bench: a measure failed; the run is void"
      quit 1
    end
    let ns0 = mns0
    let t0  = mtpd
  end
  if (mvf eq nf) | (mnse eq nf) | (mie eq nf)
    echo "pdown bench: a measure failed; the run is void"
    quit 1
  end
  let vf   = mvf
  * last point outside 1 %, the crossing interpolated to the next point
  let dev  = abs(v(vref) - vf) - 0.01*vf
  let k    = vecmax((dev gt 0)*vector(length(time)))
  let k1   = k + 1
  let tl   = time[k] + (time[k1] - time[k])*dev[k]/(dev[k] - dev[k1])
  let aft  = time gt t0
  let vmax = vecmax(v(vref)*aft)
  * a VREF that rises monotonically peaks at its final value: no overshoot
  if vmax lt vf
    let vmax = vf
  end
  * loop on before pd rose, started at the end (R2)
  let ok = (ns0 gt 0.45) & (vf gt vref_lo) & (vf lt vref_hi) & (mie gt ifloor) & (mnse gt 0.45)
  if ok
    let sms = (tl - t0)*1000
    let os  = (vmax - vf)/vf*100
  else
    let sms = 99
    let os  = 999
  end
  echo "$tfig = $&sms"
  echo "$ofig = $&os"
  if mode = 2
    echo "vref_final_v = $&vf"
    * the datasheet's wake-up curve (doc/plots.py)
    set wr_singlescale
    wrdata pdown_wave.txt v(vref) v(pd)
  end
end
.endc
.end
