* gostrim: the GOSTRIM macro, a resistorless MOS-only constant-inversion-level voltage reference.
* Ports: vdd vss vref byp0..byp5 (byp[k] = NOT code[k], from the trim register; trim/map.json).
* Not a leaf: the benches .include this file; signoff supplies the leaves.
* Nets: pg is the mirror gate and also d2, N2's branch (the mirror's cascoded diode); pc is the PMOS
* cascode gate and also db, the drain of core_array's sink that returns the pc diode's current
* (review R5); ns is the self-cascode gate and the NMOS cascode gate; the start-up senses vref and
* pulls pg and pc down while the loop is off.
.subckt gostrim vdd vss vref byp0 byp1 byp2 byp3 byp4 byp5
Xcore vss ng pg ns pc vref byp0 byp1 byp2 byp3 byp4 byp5 core_array
Xmir vdd pg pc ng pg ns cil_mirror
Xout vdd pg pc vref out_branch
Xsu vdd vss pg pc ns startup
Xflt vref vss out_filter
.ends gostrim
