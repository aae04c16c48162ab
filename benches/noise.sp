*-----------------------------------------------------------------------------------------------
* noise.sp   VREF noise estimate from .noise
*-----------------------------------------------------------------------------------------------
* An estimate: ngspice's .noise at the operating point, devices silent in transient. Reset code,
* 5 pF on vref. Bands: ECG 0.5 to 150 Hz, 0.1 to 10 Hz, and the tester's read, 0.1 to 25 Hz
* (one 20 ms integration, readings within 10 s; doc/datasheet.md).
.include $ROOT/cells/gostrim.spice
.include $ROOT/benches/gen/map.spice
.param cext=5p
Vdd    vdd   0     dc {vdd} ac 1
X1     vdd   0     vref b0 b1 b2 b3 b4 b5 pd gostrim
Cext   vref  0     {cext}
.nodeset v(x1.ng)=0.43 v(x1.ns)=0.75 v(x1.pg)=0.75 v(vref)=0.75
.control
set num_threads=1
op
if v(x1.ns) lt 0.45
  echo "noise bench: the operating point is the zero state; the run is void"
  quit 1
end
*---- spectrum: noise1, noise2 -----------------------------------------------------------------
noise v(vref) vdd dec 20 0.01 1e5
setplot noise1
* dec 20 from 0.01 Hz: 0.1, 1, 10 Hz and 1 kHz are points 20, 40, 60, 100
let sp0 = onoise_spectrum[20]*1e9
let sp1 = onoise_spectrum[40]*1e9
let sp2 = onoise_spectrum[60]*1e9
let sp3 = onoise_spectrum[100]*1e9
let f0 = frequency[20]
let f3 = frequency[100]
if (abs(f0 - 0.1) gt 1e-3) | (abs(f3 - 1e3) gt 1)
  echo "noise bench: spot frequencies off the grid ($&f0, $&f3 Hz); the run is void"
  quit 1
end
echo "spot_0p1hz_nv = $&sp0"
echo "spot_1hz_nv = $&sp1"
echo "spot_10hz_nv = $&sp2"
echo "spot_1khz_nv = $&sp3"
set wr_singlescale
wrdata noise_spectrum.txt onoise_spectrum
*---- bands: noise4, noise6, noise8 -----------------------------------------------------------
* each echo right after its run: a let lands in the plot that is current
noise v(vref) vdd dec 20 0.5 150
let ecg = noise4.onoise_total*1e6
echo "ecg_uv = $&ecg"
noise v(vref) vdd dec 20 0.1 10
let lf = noise6.onoise_total*1e6
echo "lf_uv = $&lf"
noise v(vref) vdd dec 20 0.1 25
let tst = noise8.onoise_total*1e6
echo "tester_uv = $&tst"
.endc
.end
