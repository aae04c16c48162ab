*-----------------------------------------------------------------------------------------------
* psrr.sp   supply rejection and rail step of GOSTRIM
*-----------------------------------------------------------------------------------------------
.include $ROOT/cells/gostrim.spice
.include $ROOT/benches/gen/map.spice
.param cext=5p
* .ac at the corner's vdd; the step always spans the rail's two ends, whatever the corner's vdd
Vdd    vdd   0     dc {vdd} ac 1 pwl(0 1.95 100u 1.95 101u 1.4 1.1m 1.4 1.101m 1.95)
X1     vdd   0     vref b0 b1 b2 b3 b4 b5 pd gostrim
Cext   vref  0     {cext}
.nodeset v(x1.ng)=0.43 v(x1.ns)=0.75 v(x1.pg)=0.75 v(vref)=0.75
.control
set num_threads=1
save v(vref) v(x1.ns)
*-----------------------------------------------------------------------------------------------
* VREF/VDD
*-----------------------------------------------------------------------------------------------
op
* loop on, else void
if v(x1.ns) lt 0.45
  echo "psrr bench: the operating point is the zero state; the run is void"
  quit 1
end
ac dec 10 10 1e5
meas ac p100 find vdb(vref) at=100
meas ac p1k  find vdb(vref) at=1e3
meas ac p10k find vdb(vref) at=1e4
echo "psrr_100hz_db = $&p100"
echo "psrr_1khz_db = $&p1k"
echo "psrr_10khz_db = $&p10k"
*-----------------------------------------------------------------------------------------------
* rail step: 1.95 V, 1.4 V in 1 us at 0.1 ms, back at 1.1 ms
*-----------------------------------------------------------------------------------------------
tran 1u 2.1m 0 2u
meas tran v0   find v(vref)  at=99u
meas tran ns0  find v(x1.ns) at=99u
meas tran vend find v(vref)  at=2.1m
if ns0 lt 0.45
  echo "psrr bench: the loop is off before the step; the run is void"
  quit 1
end
* peak deviation, both edges
let dev = abs(v(vref) - v0)*(time gt 100u)
let devmv = vecmax(dev)*1000
* 1 ms after the return
let endmv = abs(vend - v0)*1000
echo "step_dev_mv = $&devmv"
echo "step_end_mv = $&endmv"
.endc
.end
