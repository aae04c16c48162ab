* GOSTRIM ops_ns bench (not a row; review R2): the operating points of the CIL loop, cut at ns
*----------------------------------------------------------------------------------------------
* ops_ns.sp   broken-loop DC sweep at ns, count of operating points
*----------------------------------------------------------------------------------------------
* ops.sp's count from a second cut. The loop is broken at ns (N3's diode, the gate of N4 and of
* the cascodes NC1, NC2), which the mirror's third branch drives: a test current Iin (1 fA to
* 1 uA, 10 points a decade) is forced into the core's ns, and the current that the mirror's N3
* output returns, into a copy of ns's voltage, is measured. Each sign change of Iret - Iin is an
* operating point of the closed loop; ops_count must be 1 (at ~6.5 nA, as ops.sp's).
* Inside the cut, ng and pg stay a closed loop (N1, N2, the mirror's first two branches): at a
* given ns it settles where N2, over N4's drop at nx, carries N1's current.
* The start-up is left out: it only removes the zero state, which this bench does not count.
* Leaves wired as in cells/gostrim.spice, with ns split into nsc (core) and nsm (mirror output);
* the core's load at ns: core_array's ns port and pdown's ns clamp.
* byp: the reset code (benches/gen/map.spice).
* The sweep's ends are not loop gains: at 1 fA ns is near vss, NC1 and NC2 are off and Iret is
* the mirror's leakage (~10-20 pA); at 1 uA, N3 (S 1/160) lifts nsc above vdd, the copy
* forward-biases the mirror's drain junction and Iret turns negative. Iret - Iin keeps its sign
* at both ends.
.include $ROOT/benches/gen/map.spice
Vdd vdd 0 {vdd}
Xcore 0 ng pg nsc db vref b0 b1 b2 b3 b4 b5 core_array
Xmir vdd 0 pg pc ng pg nsm db cil_mirror
* ma: out_branch's mirror drain, its own node (the start-up that takes it is left out)
Xout vdd pg pc vref ma out_branch
Xflt vref 0 out_filter
* power-down clamps off (pd low through map.spice's inverter), on the core's ns
Xpdn vdd 0 pd pdn pg pc ng nsc vref pdown
Iin 0 nsc dc 1f
Ens nsx 0 nsc 0 1
Vam nsm nsx 0
.control
set num_threads=1
let npt = 91
let iin = vector(npt)
let iret = vector(npt)
let j = 0
while j lt npt
  let x = 1e-15*10^(j/10)
  alter iin dc = $&x
  op
  * an operating point that failed leaves no i(vam) in its plot: void, not a stale reading
  let got = 0
  let got = length(i(vam))
  if got eq 0
    echo "ops_ns bench: no operating point at Iin = $&x A; the run is void"
    quit 1
  end
  let iin[j] = x
  let iret[j] = i(vam)
  let j = j + 1
end
* the zero state (N2 dead, the cascodes off) returns leakage only, as at 1 fA: a crossing whose
* return is under 10x that reading is the zero state, not an operating point
let ileak = abs(iret[0])
let cnt = 0
let iop = 0
let zs = 0
let izs = 0
let j = 0
while j lt npt - 1
  let a = iret[j] - iin[j]
  let b = iret[j+1] - iin[j+1]
  if a*b lt 0
    let cnt = cnt + 1
    let iop = iin[j]*1e9
    if iret[j] lt 10*ileak
      let zs = 1
      let izs = iin[j]*1e9
    end
  end
  let j = j + 1
end
if zs
  echo "ops_ns bench: a crossing at $&izs nA returns under 10x the 1 fA leakage ($&ileak A), the zero state; the run is void"
  quit 1
end
let r1 = iret[0]/iin[0]
let r91 = iret[npt-1]/iin[npt-1]
echo "ops_count = $&cnt"
if cnt gt 0
  echo "op_current_na = $&iop"
end
echo "gain_at_1fa = $&r1"
echo "gain_at_1ua = $&r91"
.endc
.end
