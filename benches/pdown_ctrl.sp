* GOSTRIM pdown_ctrl bench: power-down and wake-up through the register's CTRL.pd
*-------------------------------------------------------------------------------
* pdown_ctrl.sp   CTRL.pd written over the bus, wake-up from the write
*-------------------------------------------------------------------------------
* The register and its blank OTP in Icarus drive byp and pd through the kit's
* inverters (benches/startup_core.spice): power-up, the OTP load, then CTRL = 1
* at 1 ms and CTRL = 0 at 3 ms, each a one-cycle bus write in a short burst.
.include $ROOT/benches/startup_core.spice

*---- bus: load burst, two write bursts ----------------------------------------
* the three bursts summed on clk; each source keeps its own breakpoints
Vc1    c1     0      pulse(0 {vdd} 152u 1n 1n 9n 20n 16)
Vc2    c2     0      pulse(0 {vdd} 1m   1n 1n 9n 20n 4)
Vc3    c3     0      pulse(0 {vdd} 3m   1n 1n 9n 20n 4)
Bclk   clk    0      v = v(c1) + v(c2) + v(c3)
* addr 2 (STATUS) but for the writes, addr 1 (CTRL) with we around the first
* edge of each burst; wdata[0] is 1 in the first write, 0 in the second
Va1    a1     0      pwl(0 {vdd} 0.99m {vdd} 0.99001m 0 1.01m 0 1.01001m {vdd} 2.99m {vdd} 2.99001m 0 3.01m 0 3.01001m {vdd})
Va0    a0     0      pwl(0 0 0.99m 0 0.99001m {vdd} 1.01m {vdd} 1.01001m 0 2.99m 0 2.99001m {vdd} 3.01m {vdd} 3.01001m 0)
Vwe    we     0      pwl(0 0 0.99m 0 0.99001m {vdd} 1.00001m {vdd} 1.00002m 0 2.99m 0 2.99001m {vdd} 3.00001m {vdd} 3.00002m 0)
Vw0    w0     0      pwl(0 0 0.99m 0 0.99001m {vdd} 1.01m {vdd} 1.01001m 0)
Vbz    bz     0      0
Vw7    w7     bz     0
Vw6    w6     bz     0
Vw5    w5     bz     0
Vw4    w4     bz     0
Vw3    w3     bz     0
Vw2    w2     bz     0
Vw1    w1     bz     0

.control
set num_threads=1
save v(vref) v(x1.ns) v(pd) i(Vdd) i(Vdl) v(vdd) v(busy)
tran 2u 5.5m 0 2u
let nf = -1e30
let mvf  = nf
let mnse = nf
let mie  = nf
let mipd = nf
let mtpd = nf
let mtpu = nf
meas tran mvf  find v(vref)  at=5.49m
meas tran mnse find v(x1.ns) at=5.49m
meas tran mie  avg  i(Vdd)   from=5m to=5.5m
meas tran mipd avg  i(Vdd)   from=2m to=3m
meas tran mtpu when v(pd)=0.7 rise=1
meas tran mtpd when v(pd)=0.7 fall=1
if (mvf eq nf) | (mnse eq nf) | (mie eq nf) | (mipd eq nf) | (mtpd eq nf) | (mtpu eq nf)
  echo "pdown_ctrl bench: a measure failed (pd never followed CTRL); the run is void"
  quit 1
end
* pd rose on the first write and fell on the second
let rise_ms = mtpu*1000
echo "ctrl_pd_rise_ms = $&rise_ms"
let tpd = mtpd
let vf = mvf
let dev = abs(v(vref) - vf) - 0.01*vf
let k   = vecmax((dev gt 0)*vector(length(time)))
let k1  = k + 1
let tl  = time[k] + (time[k1] - time[k])*dev[k]/(dev[k] - dev[k1])
let aft = time gt tpd
let vmax = vecmax(v(vref)*aft)
if vmax lt vf
  let vmax = vf
end
* the macro's own current in power-down: Vdl carries the drivers
meas tran mlpd avg i(Vdl) from=2m to=3m
let idd_pd_na = (-mipd - mlpd)*1e9
let ok = (vf gt vref_lo) & (vf lt vref_hi) & (-mie gt 20e-9) & (mnse gt 0.45) & (mtpu gt 0.9m) & (mtpu lt 1.1m)
if ok
  let sms = (tl - tpd)*1000
  let os  = (vmax - vf)/vf*100
else
  let sms = 99
  let os  = 999
end
echo "ctrl_wake_ms = $&sms"
echo "ctrl_wake_os_pct = $&os"
echo "ctrl_idd_pd_na = $&idd_pd_na"
echo "vref_final_v = $&vf"
.endc
.end
