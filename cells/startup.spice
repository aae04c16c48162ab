* startup: static start-up of the self-biased CIL loop, active in DC, released by a copy of the
* loop current (reviews R1, R2).
*
* Ports: vdd, vss; vref (sensed, gate only); pg, pc (the mirror and PMOS-cascode gates, pulled
* down to start). Ports differ from the architecture's (vdd vss pg ng): see below.
* In the zero state every branch is blocked twice: the PMOS mirror (pg ~ vdd) and its cascodes
* (pc ~ vdd), and the NMOS cascodes (gate ns = 0). Pulling pg and pc down turns every mirror output
* on at once, which charges ng and ns and so opens N1, N2, N3/N4 and the NMOS cascodes.
* The state is sensed on vref, the one node that sits firmly at 0 V with the loop off (the load
* string and the filter hold it); ns and ng float to 0.1-0.6 V there, too close to their on-state
* values to tell the states apart at every corner. Earlier cuts are in doc/notes.md: PMOS start
* devices into ng (loop stays dead, its cascodes off), into ng and ns (do not turn on at 1.4 V),
* and a release sensed on ng (never released at ff, 80 C, 1.95 V).
*
* How it works: an inverter on vref drives sn.
*   PU   32 series PMOS units (S = 1/128), gate vref, vdd -> sn, each unit in its own n-well with
*        its bulk at its source: with a common well at vdd the lower units sit at up to 1.8 V of
*        reverse body bias, their nodes are nearly floating and DC solutions took 3 to 10 times
*        longer to converge (doc/notes.md); no body effect also keeps PU's current predictable. With the loop off, vref = 0 and PU has
*        VSG = vdd, above pfet_01v8's ~1.2 V |VT| even at ss, -20 C, 1.4 V: it lifts sn within
*        microseconds of the ramp's end. With the loop on, its current is ~2.7 nA at 27 C, 1.8 V (up to
*        ~25 nA at ff, 80 C, 1.95 V, code 0, where VSG = 1.28 V).
*   MK   one NMOS unit, gate vref, sn -> vss. At VREF >= 0.65 V it sinks hundreds of nA, far above
*        PU's current at every corner, so sn sits at a few mV once the reference runs. The sensing
*        current flows vdd -> PU -> MK -> vss only, never into pg, pc, ng or ns.
*   MSP, MSC  one NMOS unit each, gate sn, pulling pg and pc to vss while sn is high. Released, sn is
*        at a few mV and their residual into pg and pc is off-state leakage, budgeted at <= 8 pA at
*        ff, 80 C, 1.95 V (printed by the leak bench, review R1).
* The start-up is static: the zero state is not an operating point of the whole circuit, in DC too.
* Units: PMOS unit pfet_01v8 W = 2 L = 8; NMOS unit nfet_01v8 W = 1 L = 4; each its own instance.
.subckt startup vdd vss pg pc vref
* pull-up: 32 series PMOS units at gate vref
XPU1 sn vref pu1 su_w8
XPU2 pu1 vref pu2 su_w8
XPU3 pu2 vref pu3 su_w8
XPU4 pu3 vref vdd su_w8
* release: one NMOS unit at gate vref
XMK sn vref vss vss su_nu
* start devices
XMSP pg sn vss vss su_nu
XMSC pc sn vss vss su_nu
.ends startup

* PMOS unit in its own n-well (bulk at its source), contacted both sides
.subckt su_pw d g s
XM d g s s sky130_fd_pr__pfet_01v8 W=2 L=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends su_pw
* eight series PMOS units, each in its own well
.subckt su_w8 d g s
XU1 d g a1 su_pw
XU2 a1 g a2 su_pw
XU3 a2 g a3 su_pw
XU4 a3 g a4 su_pw
XU5 a4 g a5 su_pw
XU6 a5 g a6 su_pw
XU7 a6 g a7 su_pw
XU8 a7 g s su_pw
.ends su_w8
* NMOS unit, contacted both sides (the start-up's NMOS are not in a shared strip)
.subckt su_nu d g s vss
XM d g s vss sky130_fd_pr__nfet_01v8 W=1 L=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends su_nu
