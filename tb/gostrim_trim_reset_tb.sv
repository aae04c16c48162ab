// ---------------------------------------------------------------------------------------------
// gostrim_trim_reset_tb.sv   trim register outputs known after power-on
// ---------------------------------------------------------------------------------------------
// The register is left at Icarus's X from time 0; nothing deposits a value before por_n. The
// OTP holds otp_rdata at X outside otp_ack.
`timescale 1ns / 1ps

module gostrim_trim_reset_tb;
  localparam real T_CLK   = 20.0;             // 50 MHz
  localparam real T_HOLD  = 200.0;            // reset held with the bus undefined
  localparam real T_LIMIT = 1.0e6;            // ns of simulated time, then the run is void
  localparam int  STEP    = 4;                // OTP program step, clk cycles a bit

  logic        clk;
  logic        clk_run = 1'b0;
  logic        por_n;
  logic [1:0]  addr;
  logic        we;
  logic [7:0]  wdata;
  logic [7:0]  rdata;
  logic [5:0]  byp;
  logic        pd;
  logic        otp_rd, otp_pgm, otp_ack;
  logic [11:0] otp_wdata, otp_rdata;

  int          samples  = 0;
  int          unknowns = 0;

  //---- clock, DUT, OTP ---------------------------------------------------------------------------
  always begin
    #(T_CLK / 2);
    if (clk_run) clk = ~clk;
  end

  gostrim_trim dut (
    .clk       (clk),
    .por_n     (por_n),
    .addr      (addr),
    .we        (we),
    .wdata     (wdata),
    .rdata     (rdata),
    .byp       (byp),
    .pd        (pd),
    .otp_rd    (otp_rd),
    .otp_pgm   (otp_pgm),
    .otp_wdata (otp_wdata),
    .otp_rdata (otp_rdata),
    .otp_ack   (otp_ack)
  );

  otp_model #(
    .PGM_STEP (STEP),
    .JUNK     (1'b0)                          // X outside ack
  ) u_otp (
    .clk       (clk),
    .por_n     (por_n),
    .otp_rd    (otp_rd),
    .otp_pgm   (otp_pgm),
    .otp_wdata (otp_wdata),
    .otp_rdata (otp_rdata),
    .otp_ack   (otp_ack)
  );

  //---- helpers -----------------------------------------------------------------------------------
  // every output bit that is X or Z counts, rdata at each of the four addresses
  task automatic sample(input string what);
    logic [1:0] a0;
    int         n = 0;
    a0 = addr;
    for (int a = 0; a < 4; a++) begin
      addr = 2'(a);
      #0.1;
      for (int k = 0; k < 8; k++)
        if ($isunknown(rdata[k])) n++;
      if ($isunknown(rdata)) $display("UNKNOWN  %0.1f ns  %s: rdata[%0d] %b", $realtime, what,
                                      a, rdata);
    end
    addr = a0;
    for (int k = 0; k < 6; k++)
      if ($isunknown(byp[k])) n++;
    for (int k = 0; k < 12; k++)
      if ($isunknown(otp_wdata[k])) n++;
    if ($isunknown(pd))      n++;
    if ($isunknown(otp_rd))  n++;
    if ($isunknown(otp_pgm)) n++;
    samples++;
    unknowns += n;
    if ($isunknown({byp, otp_wdata, pd, otp_rd, otp_pgm}))
      $display("UNKNOWN  %0.1f ns  %s: byp %b, pd %b, otp_rd %b, otp_pgm %b, otp_wdata %b",
               $realtime, what, byp, pd, otp_rd, otp_pgm, otp_wdata);
  endtask

  // n cycles, each sampled after its falling edge
  task automatic run(input int n, input string what);
    repeat (n) begin
      @(negedge clk);
      sample(what);
    end
  endtask

  task automatic write(input logic [1:0] a, input logic [7:0] d, input string what);
    @(negedge clk);
    addr  = a;
    we    = 1'b1;
    wdata = d;
    sample(what);
    @(negedge clk);
    we    = 1'b0;
    sample(what);
  endtask

  //---- watchdog ----------------------------------------------------------------------------------
  initial begin
    #(T_LIMIT);
    $fatal(1, "gostrim_trim_reset_tb: no end within %0.0f ns of simulated time", T_LIMIT);
  end

  //---- power-up ----------------------------------------------------------------------------------
  initial begin : main
    clk   = 1'bx;                             // the bus is not defined at power-up
    addr  = 2'bx;
    we    = 1'bx;
    wdata = 8'bx;
    por_n = 1'bx;
    #1;
    // a value before any reset would hide a missing one: the run has no premise then. rdata is
    // left out: Icarus's case takes an X addr to its default, 0
    if (!$isunknown(byp) || !$isunknown(pd) || !$isunknown(otp_rd) || !$isunknown(otp_wdata))
      $fatal(1, "gostrim_trim_reset_tb: outputs known before por_n (byp %b, pd %b, otp_rd %b)",
             byp, pd, otp_rd);
    por_n = 1'b0;
    #(T_HOLD);
    sample("reset held, bus X");

    // bus idle, then release: the load of a blank word
    clk   = 1'b0;
    addr  = 2'd0;
    we    = 1'b0;
    wdata = 8'd0;
    #7 por_n = 1'b1;
    #1 sample("just after release");
    clk_run = 1'b1;
    run(16, "loading");

    // bus traffic: a code, pd, a program and its read-back, writes refused when locked
    write(2'd0, 8'h15, "TRIM write");
    write(2'd1, 8'h01, "pd set");
    write(2'd3, 8'hA5, "PROG key");
    run(12 * STEP + 16, "programming");
    write(2'd0, 8'h2a, "TRIM write when locked");
    write(2'd1, 8'h00, "pd cleared");
    write(2'd2, 8'hff, "STATUS write");
    write(2'd3, 8'hA5, "PROG key when locked");
    run(4, "idle");

    // a new power-on: the load of the programmed word
    @(negedge clk);
    por_n = 1'b0;
    we    = 1'bx;
    wdata = 8'bx;
    run(2, "reset held, bus X");
    we    = 1'b0;
    wdata = 8'd0;
    #3 por_n = 1'b1;
    run(16, "reloading");
    write(2'd0, 8'h3f, "TRIM write after the load");
    run(4, "idle");

    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $finish;
  end
endmodule
