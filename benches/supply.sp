* GOSTRIM supply bench: brown-outs and slow ramps
*-------------------------------------------------------------------------------
* supply.sp   supply events, one a run (reviews R26, R29)
*-------------------------------------------------------------------------------
* event 2   running, the supply falls to 0.6 V for 1 ms (10 us edges), pd low
* event 3   as 2, to 0 V
* event 4   ramp 0 to vdd in 10 ms, 3 ms after
* event 5   ramp 0 to vdd in 100 ms, 3 ms after
* event 6   ramp 0 to vdd in 1 s (make supply-events, a record, not CI)
* event 7   0 to 0.9 V in 100 us, 5 ms at 0.9 V, then to vdd in 100 us (record)
* (event 1, the zero state, is benches/zero.sp.) The supply comes through 10
* ohm (a regulator's output); byp at the reset code and pd low through the kit's
* inverters (benches/gen/map.spice). Settling is counted from the supply's
* return or the ramp's end until VREF stays within 1 % of its final value. The
* step is capped at a five-hundredth of the ramp, at most 200 us (20 us for 10 ms): the review's
* probe ran a 0.3 s ramp at a 200 us cap; tighter caps moved no figure by more
* than the 1 % band's resolution (doc/design.md, supply events).
.include $ROOT/cells/gostrim.spice
.include $ROOT/benches/gen/map.spice
.param cext=1f
.param event=2
.csparam ev   = {event}
.param   tr   = {event == 4 ? 10m : event == 5 ? 100m : event == 6 ? 1 : 1}
.param   vlow = {event == 2 ? 0.6 : 0}
* event's time: the supply's return (2, 3), the ramp's end (4, 5)
.param   tev  = {event == 2 || event == 3 ? 1.52m : event == 7 ? 5.2m : tr}
.csparam tevc = {tev}
.csparam tend = {tev + 3m}
.csparam tmx  = {event >= 4 && event <= 6 ? min(tr/500, 200u) : 2u}
.csparam vnom = {vdd}
* 2, 3: steady, down at 0.5 ms in 10 us, back at 1.51 ms in 10 us; 4-6: ramp;
* 7: the dwell
.param   rmp  = {event >= 4 && event <= 6}
.param   t1   = {rmp ? tr : event == 7 ? 100u : 0.5m}
.param   t2   = {rmp ? tr + 1m : event == 7 ? 5.1m : 0.51m}
.param   t3   = {rmp ? tr + 2m : event == 7 ? 5.2m : 1.51m}
.param   t4   = {rmp ? tr + 2.01m : event == 7 ? 5.21m : 1.52m}
.param   v0s  = {event >= 4 ? 0 : vdd}
.param   v1s  = {event == 7 ? 0.9 : vdd}
.param   vmid = {rmp ? vdd : event == 7 ? 0.9 : vlow}
.param   v3s  = {event == 2 || event == 3 ? vlow : vdd}
Vsrc   vs     0      pwl(0 {v0s} {t1} {v1s} {t2} {vmid} {t3} {v3s} {t4} {vdd})
Rsrc   vs     vdd    10
* the macro's own ammeter
Vim    vdd    vdm    0
X1     vdm    0      vref b0 b1 b2 b3 b4 b5 pd gostrim
Cext   vref   0      {cext}
* 2, 3: running at t = 0
.nodeset v(x1.ng)={event <= 3 ? 0.43 : 0} v(x1.ns)={event <= 3 ? 0.75 : 0} v(vref)={event <= 3 ? 0.75 : 0}

.control
set num_threads=1
echo "event = $&ev"
if (ev lt 2) | (ev gt 7)
  echo "supply bench: no event $&ev; the run is void"
  quit 1
end
.include $ROOT/benches/supply_meas.spice
.endc
.end
