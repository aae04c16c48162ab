* GOSTRIM leak bench (spec row switch_off; review R1)
* off_pct: summed off-current of the six bypass switches at their in-circuit bias, all open
* (code 63, byp all low, the largest off-state share), as a percentage of the load current.
* su_residual_pa: the start-up's residual current into the loop, the drain currents of its two
* start devices on pg and pc once released (budget 8 pA at ff, 80 C, 1.95 V).
* loop_on: the operating point is not the zero state (review R2), else the run is void.
.include $ROOT/cells/gostrim.spice
.include $ROOT/benches/gen/map.spice
Vdd vdd 0 {vdd}
X1 vdd 0 vref c0 c1 c2 c3 c4 c5 gostrim
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
Vc5 c5 0 0
.nodeset v(x1.ng)=0.43 v(x1.ns)=0.75 v(x1.pg)=0.75 v(vref)=0.75
.control
set num_threads=1
save all @m.x1.xcore.xs0.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xs1.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xs2.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xs3.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xs4.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xs5.msky130_fd_pr__nfet_01v8[id] @m.x1.xcore.xl0a.xm.msky130_fd_pr__nfet_01v8[id] @m.x1.xsu.xmsp.xm.msky130_fd_pr__nfet_01v8[id] @m.x1.xsu.xmsc.xm.msky130_fd_pr__nfet_01v8[id]
op
let ioff = abs(@m.x1.xcore.xs0.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xcore.xs1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xcore.xs2.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xcore.xs3.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xcore.xs4.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xcore.xs5.msky130_fd_pr__nfet_01v8[id])
let iload = @m.x1.xcore.xl0a.xm.msky130_fd_pr__nfet_01v8[id]
let isu = abs(@m.x1.xsu.xmsp.xm.msky130_fd_pr__nfet_01v8[id]) + abs(@m.x1.xsu.xmsc.xm.msky130_fd_pr__nfet_01v8[id])
let ok = (v(x1.ns) gt 0.45) & (iload gt 2e-9)
if ok
  let pct = 100*ioff/iload
  let supa = isu*1e12
  let ionpa = ioff*1e12
  let ilna = iload*1e9
  echo "off_pct = $&pct"
  echo "su_residual_pa = $&supa"
  echo "switch_off_pa = $&ionpa"
  echo "load_na = $&ilna"
  echo "loop_on = 1"
else
  echo "leak bench: the operating point is the zero state; the run is void"
  quit 1
end
.endc
.end
