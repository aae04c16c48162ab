*-------------------------------------------------------------------------------
* out_filter.spice   MIM shunt on vref
*-------------------------------------------------------------------------------
.subckt out_filter vref vss
* 25 x 25 um, ~1.3 pF: with ~3.5 pF of load gates inside the 6 pF start-up
* budget (R10); pole with the string's 1/gm (~5 MOhm) near 6 kHz
XC1     vref  vss  sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
* wire loads: extracted from layout/out_filter.py (signoff/out_filter.toml), none estimated here
.ends out_filter
