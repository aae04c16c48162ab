*-----------------------------------------------------------------------------------------------
* loop.sp   return ratio of the CIL loop, broken at N2's drain
*-----------------------------------------------------------------------------------------------
.include $ROOT/benches/gen/map.spice
Vdd    vdd   0     {vdd}
* leaves as in gostrim, start-up left out; core's d2 split off as d2c
Xcore  0     ng    d2c   ns    db    vref  b0 b1 b2 b3 b4 b5 core_array
Xmir   vdd   0     pg    pc    ng    pg    ns    db    cil_mirror
Xout   vdd   pg    pc    vref  ma    out_branch
Xflt   vref  0     out_filter
* power-down clamps off (pd low); pdn from their own inverter
Xpdn   vdd   0     pd    pdn   pg    pc    ng    ns    vref  pdown
*-----------------------------------------------------------------------------------------------
* break: L closes DC, C opens AC; d2c follows v(pg) through the replica, Vret reads its current
*-----------------------------------------------------------------------------------------------
Lbrk   d2c   pg    1e12
Cbrk   d2c   d2y   1
Vret   d2y   d2z   0
Ecp    d2z   0     pg    0     1
* test current, sunk from the mirror's diode as N2 sinks it
Iinj   pg    0     dc 0 ac 1
.nodeset v(ng)=0.43 v(ns)=0.75 v(pg)=0.85 v(d2c)=0.85 v(vref)=0.75
.control
set num_threads=1
save v(ns) i(vret)
op
* loop on, else void
if v(ns) lt 0.45
  echo "loop bench: the operating point is the zero state; the run is void"
  quit 1
end
ac dec 20 0.01 1e8
* return ratio: current N2 returns per unit sunk
let rr = -i(vret)
let rrm = mag(rr)
let rrdc = rrm[0]
let rrmax = vecmax(rrm)
let k = 0
let kmax = 0
while k lt length(rrm)
  if rrm[k] ge rrmax
    let kmax = k
  end
  let k = k + 1
end
let ph = cph(rr)
let phmax = ph[kmax]*180/pi
let fmax = real(frequency[kmax])
let rrre = real(rr[0])
echo "rr_dc = $&rrdc"
echo "rr_max = $&rrmax"
echo "rr_phase_deg = $&phmax"
echo "rr_max_hz = $&fmax"
echo "rr_dc_real = $&rrre"
.endc
.end
