* GOSTRIM tempsweep bench: VREF against temperature at every code
*-------------------------------------------------------------------------------
* tempsweep.sp   zero-TC crossing over the 64 codes
*-------------------------------------------------------------------------------
* Signed end-point TC (-20 to 80 C slope over mean VREF) at every code; the
* zero-TC code is interpolated where it changes sign (-1 if none). The code is
* one swept source decoded into bits, so each code starts from the last one's
* solution. A point with ns below 0.45 V voids the run (R2).
.include $ROOT/cells/gostrim.spice
Vdd vdd 0 {vdd}
X1 vdd 0 vref b0 b1 b2 b3 b4 b5 pd gostrim
Vcode code 0 0
* code bits (bench only) into the kit's inverters on vdl: byp = NOT code
Vdl vdd vdl 0
Xb0 c0 0 0 vdl vdl b0 sky130_fd_sc_hd__inv_1
Xb1 c1 0 0 vdl vdl b1 sky130_fd_sc_hd__inv_1
Xb2 c2 0 0 vdl vdl b2 sky130_fd_sc_hd__inv_1
Xb3 c3 0 0 vdl vdl b3 sky130_fd_sc_hd__inv_1
Xb4 c4 0 0 vdl vdl b4 sky130_fd_sc_hd__inv_1
Xb5 c5 0 0 vdl vdl b5 sky130_fd_sc_hd__inv_1
* pd low: the register's output stage, input high
Xpd vdl 0 0 vdl vdl pd sky130_fd_sc_hd__inv_1
Bc0 c0 0 v = {vdd}*(floor(v(code)/1+0.5/1) - 2*floor(v(code)/2+0.5/2))
Bc1 c1 0 v = {vdd}*(floor(v(code)/2+0.5/2) - 2*floor(v(code)/4+0.5/4))
Bc2 c2 0 v = {vdd}*(floor(v(code)/4+0.5/4) - 2*floor(v(code)/8+0.5/8))
Bc3 c3 0 v = {vdd}*(floor(v(code)/8+0.5/8) - 2*floor(v(code)/16+0.5/16))
Bc4 c4 0 v = {vdd}*(floor(v(code)/16+0.5/16) - 2*floor(v(code)/32+0.5/32))
Bc5 c5 0 v = {vdd}*(floor(v(code)/32+0.5/32) - 2*floor(v(code)/64+0.5/64))
.nodeset v(x1.ng)=0.43 v(x1.ns)=0.75 v(x1.pg)=0.75 v(vref)=0.75
.control
set num_threads=1
save v(vref) v(x1.ns) v(code) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5)
option temp=-20
dc vcode 0 63 1
option temp=0
dc vcode 0 63 1
option temp=20
dc vcode 0 63 1
option temp=40
dc vcode 0 63 1
option temp=60
dc vcode 0 63 1
option temp=80
dc vcode 0 63 1
let vsum = dc1.v(vref) + dc2.v(vref) + dc3.v(vref) + dc4.v(vref) + dc5.v(vref) + dc6.v(vref)
let vmean = vsum/6
let tcs = (dc6.v(vref) - dc1.v(vref))/(vmean*100)*1e6
let nsmin = vecmin(dc1.v(x1.ns))
if vecmin(dc2.v(x1.ns)) lt nsmin
  let nsmin = vecmin(dc2.v(x1.ns))
end
if vecmin(dc3.v(x1.ns)) lt nsmin
  let nsmin = vecmin(dc3.v(x1.ns))
end
if vecmin(dc4.v(x1.ns)) lt nsmin
  let nsmin = vecmin(dc4.v(x1.ns))
end
if vecmin(dc5.v(x1.ns)) lt nsmin
  let nsmin = vecmin(dc5.v(x1.ns))
end
if vecmin(dc6.v(x1.ns)) lt nsmin
  let nsmin = vecmin(dc6.v(x1.ns))
end
if nsmin lt 0.45
  echo "tempsweep: a point in the zero state (ns = $&nsmin V); the run is void"
  quit 1
end
let zc = -1
let c = 0
while c lt 63
  if (tcs[c] le 0) & (tcs[c+1] gt 0)
    let zc = c + (0 - tcs[c])/(tcs[c+1] - tcs[c])
  end
  let c = c + 1
end
let t0 = tcs[0]
let t63 = tcs[63]
let prod = t0*t63
echo "tc_code0_ppm = $&t0"
echo "tc_code63_ppm = $&t63"
echo "tc_sign_product = $&prod"
echo "zero_tc_code = $&zc"
echo "loop_on = 1"
set wr_singlescale
wrdata tempsweep_tc.txt tcs
wrdata tempsweep_vref.txt dc1.v(vref) dc2.v(vref) dc3.v(vref) dc4.v(vref) dc5.v(vref) dc6.v(vref)
.endc
.end
