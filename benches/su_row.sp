* GOSTRIM start-up row: sensing threshold in loop current, the start-up drawn (signoff/startup.toml)
*-----------------------------------------------------------------------------------------------
* su_row.sp   the start-up's threshold in N1's current, on its extracted netlist
*-----------------------------------------------------------------------------------------------
* benches/su_threshold.sp's configuration (review R26): the CIL loop broken at ng, a test current
* Iin into the core's ng sets N1's current, the mirror returns what it will (Iret). The start-up
* sits on E-source copies of pg, pc, ng, ns and ma and drives copies of pg and pc only, so it reads
* the loop and moves nothing: at each point sn is the sense's static answer.
* Only startup is listed in signoff/startup.toml: the other leaves come from their schematics,
* included here, at the corner that signoff sets.
.include $ROOT/cells/core_array.spice
.include $ROOT/cells/cil_mirror.spice
.include $ROOT/cells/out_branch.spice
.include $ROOT/cells/out_filter.spice
.include $ROOT/cells/pdown.spice
.include $ROOT/benches/gen/map.spice
* the simulator's 1 pS across every junction would pull sn by picoamperes, as much as the sense
* itself carries at 1 pA: a thousandth of that here (as benches/su_threshold.sp)
.option gmin=1e-15
Vdd vdd 0 {vdd}
Xcore 0 ngc pg ns db vref b0 b1 b2 b3 b4 b5 core_array
Xmir vdd 0 pg pc ngm pg ns db cil_mirror
Xout vdd pg pc vref ma out_branch
Xflt vref 0 out_filter
Xpdn vdd 0 pd pdn pg pc ngc ns vref pdown
Iin 0 ngc dc 1f
Eng ngx 0 ngc 0 1
Vam ngm ngx 0
* the start-up on copies: it senses, its floor drives pgs and pcs only
Epg pgs 0 pg 0 1
Epc pcs 0 pc 0 1
Ens nss 0 ns 0 1
Ema mas 0 ma 0 1
Xsu vdd 0 pgs pcs ngx nss mas pd startup
.control
set num_threads=1
* 1 pA to 1 uA, 12 points a decade, as benches/su_threshold.sp
let npt = 73
let iin = vector(npt)
let iret = vector(npt)
let sn = vector(npt)
let j = 0
while j lt npt
  let x = 1e-12*10^(j/12)
  alter iin dc = $&x
  op
  let iin[j] = x
  let iret[j] = i(vam)
  let sn[j] = v(xsu.sn)
  let j = j + 1
end
* threshold: sn's crossing of a tenth of vdd below the lowest point from which sn stays under
* it up to 1 uA, interpolated in log(Iin) between that point and the one below it
let vl = v(vdd)/10
let k = -1
let j = npt - 1
while j ge 0
  if sn[j] gt vl
    break
  end
  let k = j
  let j = j - 1
end
* operating point: the sign change of Iret - Iin, interpolated in log(Iin); the last one counts
let iop = -1
let j = 0
while j lt npt - 1
  let a = iret[j] - iin[j]
  let b = iret[j+1] - iin[j+1]
  if a*b lt 0
    let iop = iin[j]*10^((a/(a - b))/12)
  end
  let j = j + 1
end
* a threshold at the sweep's first point, or none, or no operating point: the run is void
if (k lt 1) | (iop lt 0)
  echo "su_row bench: no threshold inside the sweep or no operating point; the run is void"
  quit 1
end
let k0 = k - 1
let f = (sn[k0] - vl)/(sn[k0] - sn[k])
let ith = iin[k0]*10^(f/12)
let ith_na = ith*1e9
let iop_na = iop*1e9
let ratio = ith/iop
echo "threshold_na = $&ith_na"
echo "op_current_na = $&iop_na"
echo "threshold_to_op = $&ratio"
.endc
.end
