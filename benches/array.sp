*-----------------------------------------------------------------------------------------------
* array.sp   load string VREF of core_array alone
*-----------------------------------------------------------------------------------------------
* vref: the load string at the map's load current (trim/map.json i_load_a), at the code {code}.
* byp[k] = NOT code[k] through the kit's inv_1 on {vdd}.
* CIL units at their own branch current, so the array sits as in the macro: ng and ns are diode
* nodes and take a current; d2 and db are drains held at 0.5 V, below pg (0.85 V) and pc (0.71 V)
* of the whole circuit at tt 1.8 V, NC2 and the sink still saturated at 1.4 V.
.param code  = 32
.param iload = 12.92n
.param ibr   = {iload/2}
Vdd   vdd  0    {vdd}
X1    0    ng   d2   ns   db   vref b0 b1 b2 b3 b4 b5 core_array
* load current into the diode-connected string
Iload 0    vref {iload}
* CIL branches: N1 and N3 diodes at their design current, N2 and sink drains held
Ing   0    ng   {ibr}
Ins   0    ns   {ibr}
Vd2   d2   0    0.5
Vdb   db   0    0.5

*-----------------------------------------------------------------------------------------------
* code into byp through the kit's inverters
*-----------------------------------------------------------------------------------------------
Vc0   c0   0    {vdd*(floor(code/1)  - 2*floor(code/2))}
Vc1   c1   0    {vdd*(floor(code/2)  - 2*floor(code/4))}
Vc2   c2   0    {vdd*(floor(code/4)  - 2*floor(code/8))}
Vc3   c3   0    {vdd*(floor(code/8)  - 2*floor(code/16))}
Vc4   c4   0    {vdd*(floor(code/16) - 2*floor(code/32))}
Vc5   c5   0    {vdd*(floor(code/32) - 2*floor(code/64))}
Xi0   c0   0    0    vdd  vdd  b0   sky130_fd_sc_hd__inv_1
Xi1   c1   0    0    vdd  vdd  b1   sky130_fd_sc_hd__inv_1
Xi2   c2   0    0    vdd  vdd  b2   sky130_fd_sc_hd__inv_1
Xi3   c3   0    0    vdd  vdd  b3   sky130_fd_sc_hd__inv_1
Xi4   c4   0    0    vdd  vdd  b4   sky130_fd_sc_hd__inv_1
Xi5   c5   0    0    vdd  vdd  b5   sky130_fd_sc_hd__inv_1

.control
set num_threads=1
op
let v = v(vref)
let ns = v(ns)
let ng = v(ng)
echo "vref = $&v"
echo "ns = $&ns"
echo "ng = $&ng"
.endc
.end
