// ---------------------------------------------------------------------------------------------
// gostrim_vref.sv   real-valued VREF model, bench only
// ---------------------------------------------------------------------------------------------
// "Sub-1 V, 4 nA CMOS Voltage References with Digitally-Trimmable Temperature Coefficient",
// sections II-III, eqs. (1)-(8), with curvature and supply terms. Parameters from the model's
// fitter (compile with -I model). Power-down (pd high): vref at vss.
`timescale 1ns / 1ps

module gostrim_vref (
  input  logic [5:0] byp,
  input  logic       pd,
  input  real        temp_c,
  input  real        vdd,
  output real        vref
);
  `include "gostrim_params_tt.svh"

  localparam real K_Q    = 8.617333262e-5;   // k/q, V/K
  localparam real T_ZERO = 273.15;

  //---- all terms of the reference ------------------------------------------------------------
  function automatic real vref_of(input int code, input real tc, input real vsup);
    real t, x, ut, vt, n, isq, icil, s, i_f, sq;
    t    = tc + T_ZERO;
    x    = t / TR;
    ut   = K_Q * t;
    vt   = VT0 + KVT * x + KCV * (x - 1.0) ** 2;
    n    = NS + NT * (x - 1.0);
    isq  = ISQ * $pow(x, XISQ);
    icil = ICIL * $pow(x, XCIL) * $exp(KCIL * (x - 1.0) ** 2 + LCIL * (vsup - VDDR));
    s    = SU / (N0 + code);                          // N0 + code series units
    i_f  = AGAIN * icil / (s * isq);
    sq   = $sqrt(1.0 + i_f);
    return vt + n * ut * (sq - 2.0 + $ln(sq - 1.0));  // F(iF)
  endfunction

  logic [5:0] code;
  assign code = ~byp;                              // a set code bit opens switch k

  // power-down holds vref at vss; an unknown pd or switch gives no reference (NaN)
  assign vref = $isunknown(pd)   ? 0.0 / 0.0 :
                pd               ? 0.0 :
                $isunknown(code) ? 0.0 / 0.0 : vref_of(code, temp_c, vdd);
endmodule
