* GOSTRIM start-up threshold bench: loop current at which the sense lets go (not a row)
*-----------------------------------------------------------------------------------------------
* su_threshold.sp   the start-up's threshold in loop current (review R26)
*-----------------------------------------------------------------------------------------------
* The CIL loop broken at ng as in benches/ops.sp: a test current Iin into the core's ng sets N1's
* current, and the mirror returns what it will. The start-up sees copies of the loop's nodes (pg,
* pc, ng, ns, ma through E sources) and drives copies of pg and pc, so it reads the loop and moves
* nothing: its state at each point is the sense's static answer. The threshold is the lowest Iin
* from which sn stays low up to 1 uA; below it the start devices drive. Printed in nA of N1's branch, with the operating point (where Iret = Iin) beside it.
.include $ROOT/benches/gen/map.spice
* the simulator's 1 pS across every junction would pull sn by picoamperes, as much as
* the sense itself carries at 1 pA: a thousandth of that here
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
let npt = 71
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
* threshold: the lowest point from which sn stays below a tenth of vdd up to 1 uA (released
* for good). The start-up drives copies here, so its floor and its cut move nothing and the answer
* is the sense's alone (doc/design.md, start-up)
let vl = v(vdd)/10
let ith = -1
let j = npt - 1
while j ge 0
  if sn[j] gt vl
    break
  end
  let ith = iin[j]
  let j = j - 1
end
* operating point: the sign change of Iret - Iin
let iop = -1
let j = 0
while j lt npt - 1
  let a = iret[j] - iin[j]
  let b = iret[j+1] - iin[j+1]
  if a*b lt 0
    let iop = iin[j]
  end
  let j = j + 1
end
if (ith lt 0) | (iop lt 0)
  echo "threshold bench: no threshold or no operating point found; the run is void"
  quit 1
end
let ith_na = ith*1e9
let iop_na = iop*1e9
let ratio = ith/iop
echo "threshold_na = $&ith_na"
echo "op_current_na = $&iop_na"
echo "threshold_to_op = $&ratio"
.endc
.end
