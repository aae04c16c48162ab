*-------------------------------------------------------------------------------
* gostrim.spice   GOSTRIM macro: leaves and their joins
*-------------------------------------------------------------------------------
* Not a leaf: the benches .include it; signoff supplies the leaves.
* pg is also d2 (the mirror's cascoded diode); db, the sink of the pc diode, reaches pc through
* cil_mirror's sink cascode.
.subckt gostrim vdd vss vref byp0 byp1 byp2 byp3 byp4 byp5 pd
Xcore  vss ng pg ns db vref byp0 byp1 byp2 byp3 byp4 byp5 core_array
Xmir   vdd vss pg pc ng pg ns db                          cil_mirror
Xout   vdd pg pc vref ma                                  out_branch
Xsu    vdd vss pg pc ng ns ma pd                          startup
Xpd    vdd vss pd pdn pg pc ng ns vref                    pdown
Xflt   vref vss                                           out_filter

*--- wire loads between blocks (estimates) -------------------------------------
* met2 ~0.07 fF/um with fringe over field; array 113 x 55 um, mirror beside it
Cw_vref  vref  vss  8f   $ ~120 um: array top to out_branch and filter
Cw_pg    pg    vss  6f   $ ~80 um: array, mirror, out_branch, start-up
Cw_pc    pc    vss  6f   $ ~80 um: same route as pg
Cw_db    db    vss  6f   $ ~80 um: core's SK drain to the mirror's sink cascode, beside pc
Cw_ng    ng    vss  4f   $ ~50 um: array to mirror
Cw_ns    ns    vss  5f   $ ~70 um: array to mirror and start-up
Cw_pd    pd    vss  4f   $ ~50 um: pin to pdown and the start-up
Cw_ma    ma    vdd  2f   $ ~25 um met1: out_branch's mirror drain to the start-up's PS
.ends gostrim
