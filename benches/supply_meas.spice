*-------------------------------------------------------------------------------
* supply_meas.spice   run and measures of a supply event
*-------------------------------------------------------------------------------
* Not a deck: benches/zero.sp and benches/supply.sp include it inside their
* .control block. They set ev (1 the zero state), tmx, tend, tevc (the event's
* time) and vnom. A run whose final VREF is outside the map's window, whose
* supply current is below half the design's or whose ns is not on has not
* started: 99 ms and 999 % (R2).
save v(vref) v(x1.ns) v(x1.pg) i(Vim) v(x1.xsu.en)
tran $&tmx $&tend 0 $&tmx
let nf = -1e30
let vf = nf
let nse = nf
let iend = nf
let v0 = nf
let i0 = nf
let t0 = tend - 0.5m
let tq = tend - 10u
meas tran vf   find v(vref)  at=$&tq
meas tran nse  find v(x1.ns) at=$&tq
meas tran iend avg  i(Vim)   from=$&t0 to=$&tend
meas tran v0   find v(vref)  at=0
meas tran i0   find i(Vim)   at=0
if (vf eq nf) | (nse eq nf) | (iend eq nf) | (v0 eq nf) | (i0 eq nf)
  echo "supply event: a measure failed; the run is void"
  quit 1
end
* the zero state must start off: vref and ns at vss, pg at vdd (the start-up's
* floor is already drawing: its reference is printed, in uA)
if ev eq 1
  let ns0 = v(x1.ns)[0]
  let pg0 = v(x1.pg)[0]
  let v0mv = v0*1000
  let i0ua = i0*1e6
  echo "zero_v0_mv = $&v0mv"
  echo "zero_i0_ua = $&i0ua"
  if (v0 gt 0.01) | (ns0 gt 0.01) | (pg0 lt vnom - 0.01)
    echo "supply event: the zero state did not start off; the run is void"
    quit 1
  end
end
let idd = iend
let ok = (vf gt vref_lo) & (vf lt vref_hi) & (idd gt 20e-9) & (nse gt 0.45)
let aft = time ge tevc
let out = (abs(v(vref) - vf) gt 0.01*vf) & aft
* a settling past the run is not seen: the last 0.5 ms must be quiet too
let tlast = vecmax(time*out)
let vmax = vecmax(v(vref)*aft)
if ok
  let sms = (tlast - tevc)*1000
  if sms lt 0
    let sms = 0
  end
  let os = 100*(vmax - vf)/vf
else
  let sms = 99
  let os = 999
end
* start devices still driving at the end: the release failed
let enend = v(x1.xsu.en)[length(time) - 1]
let en_end = enend gt vnom/2
let idd_na = idd*1e9
echo "settle_ms = $&sms"
echo "overshoot_pct = $&os"
echo "vref_final_v = $&vf"
echo "idd_final_na = $&idd_na"
echo "en_end = $&en_end"
set wr_singlescale
wrdata supply_wave.txt v(vref) v(x1.pg) v(x1.xsu.en)
