// ---------------------------------------------------------------------------------------------
// gostrim.va   GOSTRIM reference: CIL equations, behavioural
// ---------------------------------------------------------------------------------------------
// "Sub-1 V, 4 nA CMOS Voltage References with Digitally-Trimmable Temperature Coefficient",
// sections II-III: VREF = VT + n*UT*F(iF) (eqs. 2, 5), VT = VT0 + KVT*T/TR (eq. 7), iF of the
// load from the CIL current (eq. 4). Power-down (pd high): vref at vss, the supply at the
// fitted leakage IPD. Continuous-time only: no cross, timer or transition.
`include "constants.vams"
`include "disciplines.vams"

module gostrim_va(vdd, vss, vref, byp0, byp1, byp2, byp3, byp4, byp5, pd);
  inout vdd, vss, vref;
  input byp0, byp1, byp2, byp3, byp4, byp5, pd;
  electrical vdd, vss, vref, byp0, byp1, byp2, byp3, byp4, byp5, pd;

  //---- load unit: threshold, slope factor, sheet current --------------------------------------
  parameter real TR    = 300.0     from (0:inf);    // K
  parameter real VT0   = 0.752;                     // V, VT at 0 K
  parameter real KVT   = -0.092;                    // V, TR*dVT/dT
  parameter real KCV   = 0.0;                       // V, curvature in (T/TR-1)^2
  parameter real NS    = 1.55      from (0:inf);    // slope factor at TR
  parameter real NT    = 0.0;                       // per (T/TR-1)
  parameter real ISQ   = 339.5e-9  from (0:inf);    // A, at TR
  parameter real XISQ  = 0.5;                       // ISQ ~ (T/TR)^XISQ
  //---- CIL current source -----------------------------------------------------------------------
  parameter real ICIL  = 6.46e-9   from (0:inf);    // A, at TR and VDDR
  parameter real XCIL  = 0.5;                       // ICIL ~ (T/TR)^XCIL
  parameter real KCIL  = 0.0;                       // curvature of ln ICIL
  parameter real LCIL  = 0.0;                       // 1/V, d ln ICIL / dVDD
  parameter real VDDR  = 1.8;                       // V
  parameter real KIDD  = 4.2;                       // macro supply less the load, in ICIL
  //---- declared structure: out_branch gain, load units (trim/map.json) ------------------------
  parameter real AGAIN = 2.0       from (0:inf);
  parameter real N0    = 38.0      from (0:inf);
  parameter real SU    = 0.25      from (0:inf);    // unit W/L
  parameter real COUT  = 5.3e-12   from [0:inf);    // F, load gates and filter MIM
  parameter real VSW   = 0.02      from (0:inf);    // V, byp and pd decision width
  //---- power-down ---------------------------------------------------------------------------
  parameter real IPD   = 44e-12    from [0:inf);    // A, supply current with pd high (fitted)
  parameter real RPD   = 1e6       from (0:inf);    // Ohm, vref to vss with pd high (pdown)

  real x, ut, vt, n, isq, icil, iload, code, s, iff, sq, fif, dfdi, vm, rout, vd, on;

  analog begin
    x  = $temperature / TR;
    ut = `P_K * $temperature / `P_Q;
    vd = V(vdd, vss);

    // code bit k set where byp_k is low: byp = NOT code
    code =      0.5 * (1 - tanh((V(byp0, vss) - vd / 2) / VSW))
         +  2 * 0.5 * (1 - tanh((V(byp1, vss) - vd / 2) / VSW))
         +  4 * 0.5 * (1 - tanh((V(byp2, vss) - vd / 2) / VSW))
         +  8 * 0.5 * (1 - tanh((V(byp3, vss) - vd / 2) / VSW))
         + 16 * 0.5 * (1 - tanh((V(byp4, vss) - vd / 2) / VSW))
         + 32 * 0.5 * (1 - tanh((V(byp5, vss) - vd / 2) / VSW));

    // on = 1 where pd is low, 0 where it is high
    on = 0.5 * (1 - tanh((V(pd, vss) - vd / 2) / VSW));

    // CIL current and the load's inversion level
    icil  = ICIL * pow(x, XCIL) * exp(KCIL * (x - 1) * (x - 1) + LCIL * (vd - VDDR));
    iload = AGAIN * icil;
    isq   = ISQ * pow(x, XISQ);
    s     = SU / (N0 + code);
    iff   = iload / (s * isq);

    // VREF = VT + n*UT*F(iF)
    vt   = VT0 + KVT * x + KCV * (x - 1) * (x - 1);
    n    = NS + NT * (x - 1);
    sq   = sqrt(1 + iff);
    fif  = sq - 2 + ln(sq - 1);
    vm   = vt + n * ut * fif;

    // diode load: r = dV/dI = n*UT*iF*dF/diF / I
    dfdi = 1 / (2 * sq) + 1 / (2 * sq * (sq - 1));
    rout = n * ut * iff * dfdi / iload;

    // on: the load's Norton source; power-down: vref to vss through RPD, the supply at IPD
    I(vref, vss) <+ on * (V(vref, vss) - vm) / rout + (1 - on) * V(vref, vss) / RPD
                  + COUT * ddt(V(vref, vss));
    I(vdd, vss)  <+ on * (KIDD + AGAIN) * icil + (1 - on) * IPD;
  end
endmodule
