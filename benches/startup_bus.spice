*-------------------------------------------------------------------------------
* startup_bus.spice   register bus of the start-up benches: burst, idle
*-------------------------------------------------------------------------------
*---- bus: a clock burst after the reset, idle on STATUS ------------------------
* a burst of ncyc cycles at 50 MHz, real 1 ns edges (R24): a free 50 MHz clock
* over 6 ms would be ~600,000 breakpoints
.param ncyc=16
Vclk   clk    0      pulse(0 {vdd} 152u 1n 1n 9n 20n {ncyc})
* addr 2 (STATUS): rdata carries BUSY; no write
Va1    a1     0      {vdd}
Vbz    bz     0      0
Va0    a0     bz     0
Vwe    we     bz     0
Vw7    w7     bz     0
Vw6    w6     bz     0
Vw5    w5     bz     0
Vw4    w4     bz     0
Vw3    w3     bz     0
Vw2    w2     bz     0
Vw1    w1     bz     0
Vw0    w0     bz     0
