* GOSTRIM ops bench (not a row; review R2): how many operating points the CIL loop has besides the
*----------------------------------------------------------------------------------------------
* ops.sp   broken-loop DC sweep, count of operating points
*----------------------------------------------------------------------------------------------
* zero state. The loop is broken at ng: a test current Iin (1 fA to 1 uA, 10 points a decade) is
* forced into the core's ng (N1's diode, N2's gate, the pc sink), and the current that the mirror's
* N1 output returns, into a copy of ng's voltage, is measured. Each sign change of Iret - Iin is an
* operating point of the closed loop; ops_count must be 1 (at ~6.5 nA, N1's design current).
* The start-up is left out: it only removes the zero state, which this bench does not count.
* Leaves wired as in cells/gostrim.spice, with ng split into ngc (core) and ngm (mirror output).
* byp: the reset code (benches/gen/map.spice).
.include $ROOT/benches/gen/map.spice
Vdd vdd 0 {vdd}
Xcore 0 ngc pg ns db vref b0 b1 b2 b3 b4 b5 core_array
Xmir vdd 0 pg pc ngm pg ns db cil_mirror
Xout vdd pg pc vref ma out_branch
Xflt vref 0 out_filter
* power-down clamps off (pd low through map.spice's inverter), on the core's ng
Xpdn vdd 0 pd pdn pg pc ngc ns vref pdown
Iin 0 ngc dc 1f
Eng ngx 0 ngc 0 1
Vam ngm ngx 0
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
  let iin[j] = x
  let iret[j] = i(vam)
  let j = j + 1
end
let cnt = 0
let iop = 0
let j = 0
while j lt npt - 1
  let a = iret[j] - iin[j]
  let b = iret[j+1] - iin[j+1]
  if a*b lt 0
    let cnt = cnt + 1
    let iop = iin[j]*1e9
  end
  let j = j + 1
end
let r1 = iret[0]/iin[0]
let r91 = iret[npt-1]/iin[npt-1]
echo "ops_count = $&cnt"
echo "op_current_na = $&iop"
echo "gain_at_1fa = $&r1"
echo "gain_at_1ua = $&r91"
.endc
.end
