* gostrim: the GOSTRIM macro, a resistorless MOS-only constant-inversion-level voltage reference.
* Ports: vdd vss vref byp0..byp5 (byp[k] = NOT code[k], from the trim register; trim/map.json).
* Not a leaf: the benches .include this file; signoff supplies the leaves.
.subckt gostrim vdd vss vref byp0 byp1 byp2 byp3 byp4 byp5
Xcore vss ng pg ns pc vref byp0 byp1 byp2 byp3 byp4 byp5 core_array
Xmir vdd pg pc ng pg ns cil_mirror
Xout vdd pg pc vref out_branch
Xsu vdd vss pg pc vref startup
Xflt vref vss out_filter
.ends gostrim
