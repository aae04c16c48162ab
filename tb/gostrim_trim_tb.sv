// ---------------------------------------------------------------------------------------------
// gostrim_trim_tb.sv   self-checking bench of the trim register
// ---------------------------------------------------------------------------------------------
// The expected reset code comes from trim/map.json (+reset_code=N), never from the RTL's include.
`timescale 1ns / 1ps

module gostrim_trim_tb;
  `include "gostrim_params_tt.svh"            // N0 of the model, for the bit-order bounds

  localparam real T_CLK     = 20.0;           // 50 MHz
  localparam real T_LIMIT   = 2.0e6;          // ns of simulated time, then the run is void
  localparam int  IDLE_CYC  = 1000;

  logic       clk = 1'b0;
  logic       clk_run = 1'b1;
  logic       por_n;
  logic       we;
  logic [5:0] wdata;
  logic [5:0] rdata;
  logic [5:0] byp;
  real        temp_c = 27.0;
  real        vdd    = 1.8;
  real        vref;
  real        temps [3];

  int         reset_code;
  int         checks   = 0;
  int         failures = 0;

  //---- clock, DUT, model -------------------------------------------------------------------------
  always begin
    #(T_CLK / 2);
    if (clk_run) clk = ~clk;
  end

  gostrim_trim dut (
    .clk   (clk),
    .por_n (por_n),
    .we    (we),
    .wdata (wdata),
    .rdata (rdata),
    .byp   (byp)
  );

  gostrim_vref u_vref (
    .byp    (byp),
    .pd     (1'b0),                           // the register has no pd output yet
    .temp_c (temp_c),
    .vdd    (vdd),
    .vref   (vref)
  );

  //---- helpers -----------------------------------------------------------------------------------
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL  %0.1f ns  %s", $realtime, what);
    end
  endtask

  // bus inputs change on the falling edge, the register takes them on the rising one
  task automatic write(input logic [5:0] c);
    @(negedge clk);
    we    = 1'b1;
    wdata = c;
    @(negedge clk);
    we    = 1'b0;
  endtask

  task automatic idle(input int n);
    repeat (n) @(negedge clk);
  endtask

  task automatic check_code(input logic [5:0] c, input string what);
    check(rdata === c,  $sformatf("%s: rdata %b, expected %b", what, rdata, c));
    check(byp   === ~c, $sformatf("%s: byp %b, expected %b", what, byp, ~c));
  endtask

  task automatic read_vref(input logic [5:0] c, output real v);
    write(c);
    v = vref;
  endtask

  //---- watchdog ----------------------------------------------------------------------------------
  initial begin
    #(T_LIMIT);
    $fatal(1, "gostrim_trim_tb: no end within %0.0f ns of simulated time", T_LIMIT);
  end

  //---- checks ------------------------------------------------------------------------------------
  initial begin : main
    logic [5:0] other;
    real        v0, v1, vk, r, lo, hi, vprev, vc;

    if (!$value$plusargs("reset_code=%d", reset_code) || reset_code < 0 || reset_code > 63)
      $fatal(1, "gostrim_trim_tb: no +reset_code=0..63 (trim/map.json)");
    other = ~6'(reset_code);                  // differs from the reset code in every bit

    // (a) reset value
    por_n = 1'bx;                             // X -> 0 is a falling edge: no race at time 0
    we    = 1'b0;
    wdata = 6'd0;
    #1 por_n = 1'b0;
    idle(4);
    check_code(6'(reset_code), "(a) reset held");
    #3 por_n = 1'b1;
    idle(2);
    check_code(6'(reset_code), "(a) after reset");

    // (b), (c) every code written, read back, and inverted onto byp
    for (int c = 0; c < 64; c++) begin
      write(6'(c));
      check_code(6'(c), $sformatf("(b,c) code %0d", c));
    end

    // (d) bit order. VREF = VT + n*UT*F(a*(N0 + code)), where F' = 1/(2(sqrt(1+i) - 1)) falls
    // and i*F' = (sqrt(1+i) + 1)/2 rises with i. So the step to code 2^k over 2^k steps to code 1
    // lies in [N0*ln(1 + 2^k/N0)/2^k, (N0 + 1)/N0] for any positive parameters, temperature and
    // supply (0.725 to 1.026 at k = 5 with N0 = 38). Reversed, it is dV(2^(5-k)) / (2^k dV(32)),
    // below 2^-k and so below the band for every k > 0.
    read_vref(6'd0, v0);
    read_vref(6'd1, v1);
    check(v1 > v0, $sformatf("(d) VREF(1) %.6f V not above VREF(0) %.6f V", v1, v0));
    for (int k = 0; k < 6; k++) begin
      write(6'(1 << k));
      check(byp === ~6'(1 << k), $sformatf("(d) code 1<<%0d: byp %b, only bit %0d low expected",
                                           k, byp, k));
      vk = vref;
      r  = (vk - v0) / ((2.0 ** k) * (v1 - v0));
      lo = N0 * $ln(1.0 + (2.0 ** k) / N0) / (2.0 ** k);
      hi = (N0 + 1.0) / N0;
      check(r >= lo && r <= hi,
            $sformatf("(d) step to 1<<%0d is %.4f x 2^k steps to 1, band %.4f to %.4f",
                      k, r, lo, hi));
    end

    // (e) VREF rises strictly with code at 1.8 V
    temps[0] = -20.0;
    temps[1] =  27.0;
    temps[2] =  80.0;
    vdd      =  1.8;
    foreach (temps[i]) begin
      temp_c = temps[i];
      read_vref(6'd0, vprev);
      check(vprev == vprev, $sformatf("(e) %0.0f C: VREF(0) is not a number", temp_c));
      for (int c = 1; c < 64; c++) begin
        read_vref(6'(c), vc);
        check(vc > vprev, $sformatf("(e) %0.0f C: VREF(%0d) %.6f V not above VREF(%0d) %.6f V",
                                    temp_c, c, vc, c - 1, vprev));
        vprev = vc;
      end
    end
    temp_c = 27.0;

    // (f) a write with we low changes nothing, whatever wdata holds
    write(6'h15);
    for (int c = 0; c < 64; c++) begin
      @(negedge clk);
      wdata = 6'(c);
      @(negedge clk);
      check_code(6'h15, $sformatf("(f) wdata %0d with we low", c));
    end
    @(negedge clk);
    wdata = 6'bx;
    idle(4);
    check_code(6'h15, "(f) wdata X with we low");
    wdata = 6'd0;

    // (g) nothing but por_n restores the reset code
    write(other);
    idle(IDLE_CYC);
    check_code(other, "(g) long idle");
    wdata = 6'(reset_code);
    idle(IDLE_CYC);
    check_code(other, "(g) reset code on wdata, we low");
    @(negedge clk);
    clk_run = 1'b0;                           // clock stopped low
    #(100 * T_CLK);
    check_code(other, "(g) clock stopped");
    clk_run = 1'b1;
    idle(4);
    check_code(other, "(g) clock restarted");
    #3 por_n = 1'b0;                          // between edges: asynchronous
    #1 check_code(6'(reset_code), "(g) por_n low, no clock edge");
    #2 por_n = 1'b1;
    idle(2);
    check_code(6'(reset_code), "(g) after por_n pulse");
    write(other);
    @(negedge clk);
    por_n = 1'b0;
    we    = 1'b1;                             // a write while held in reset
    wdata = other;
    idle(3);
    check_code(6'(reset_code), "(g) write during reset");
    we = 1'b0;
    #3 por_n = 1'b1;
    idle(2);
    check_code(6'(reset_code), "(g) after reset with a write");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
