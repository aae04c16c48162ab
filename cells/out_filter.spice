* out_filter: cap_mim_m3_1 shunt on vref.
* Ports: vref, vss.
* 25 um x 25 um MIM, ~1.3 pF (~2 fF/um2): with the load string's ~3-4 pF of gates on vref this keeps
* C_vref within the ~6 pF start-up budget (review R10) while adding a pole below the string's
* r_out = 1/gm_load (~5 MOhm): ~6 kHz with both. Bottom plate (metal3) to vss.
.subckt out_filter vref vss
XC1 vref vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1
.ends out_filter
