* GOSTRIM pdown alone: pull times of the power-down clamps
*-----------------------------------------------------------------------------------------------
* pd_pull.sp   time from pd's rise to each clamped node at its rail (signoff/pdown.toml)
*-----------------------------------------------------------------------------------------------
* The clamps alone on the macro's loads, each node at its operating point before pd rises
* (1 ns edge at 10 us): pg with the mirror's 5.2 pF MIM to vdd (five 26 x 20 um units) at
* vdd - 0.75 V; pc with ~0.5 pF of cascode gates at vdd - 0.95 V; ng with ~1 pF of N1, sink and
* sense gates at 0.5 V; ns with ~2 pF of the self-cascode's 75 gates at 0.72 V; vref with the
* filter's 1.3 pF, ~3.5 pF of load gates and 5 pF outside at 0.9 V. A node is pulled when it is
* within 50 mV of its rail; t_pull is the slowest of the five.
Vdd   vdd  0    {vdd}
X1    vdd  0    pd   pdn  pg   pc   ng   ns   vref  pdown
Vpd   pd   0    pwl(0 0 10u 0 10.001u {vdd})
Cpg   pg   vdd  5.2p
Cpc   pc   vdd  0.5p
Cng   ng   0    1p
Cns   ns   0    2p
Cvr   vref 0    9.8p
.ic v(pg)={vdd-0.75} v(pc)={vdd-0.95} v(ng)=0.5 v(ns)=0.72 v(vref)=0.9
.control
set num_threads=1
tran 20n 200u
meas tran tpg  when v(pg)={vdd-0.05} rise=1
meas tran tpc  when v(pc)={vdd-0.05} rise=1
meas tran tng  when v(ng)=0.05 fall=1
meas tran tns  when v(ns)=0.05 fall=1
meas tran tvr  when v(vref)=0.05 fall=1
let tg = 1e6*(tpg - 10u)
let tc = 1e6*(tpc - 10u)
let tn = 1e6*(tng - 10u)
let ts = 1e6*(tns - 10u)
let tv = 1e6*(tvr - 10u)
let tmax = max(max(max(tg, tc), max(tn, ts)), tv)
echo "t_pg_us = $&tg"
echo "t_pc_us = $&tc"
echo "t_ng_us = $&tn"
echo "t_ns_us = $&ts"
echo "t_vref_us = $&tv"
echo "t_pull_us = $&tmax"
.endc
.end
