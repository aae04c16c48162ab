* GOSTRIM out_filter alone: capacitance at vref
*-----------------------------------------------------------------------------------------------
* filter_cap.sp   the drawn filter's capacitance seen at vref (signoff/out_filter.toml)
*-----------------------------------------------------------------------------------------------
* vref held at its operating point with 1 V of AC; C = |I| / (2 pi f) at 10 kHz, near the
* filter's pole with the load string's 1/gm (cells/out_filter.spice). Plates, wiring and the
* bottom plate's fringe as extracted.
Vdd   vdd  0    {vdd}
X1    vref 0    out_filter
Vin   vref 0    dc 0.75 ac 1
.control
set num_threads=1
ac lin 1 10k 10k
let cpf = 1e12*mag(i(vin))/(2*pi*10e3)
echo "cap_pf = $&cpf"
.endc
.end
