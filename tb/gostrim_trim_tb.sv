// ---------------------------------------------------------------------------------------------
// gostrim_trim_tb.sv   self-checking bench of the trim register
// ---------------------------------------------------------------------------------------------
// The expected reset code comes from trim/map.json (+reset_code=N), never from the RTL's include.
// One register; its OTP is one of several model parts, swapped only while por_n is low.
`timescale 1ns / 1ps

module gostrim_trim_tb;
  `include "gostrim_params_tt.svh"            // N0 of the model, for the bit-order bounds

  localparam real T_CLK     = 20.0;           // 50 MHz
  localparam real T_LIMIT   = 2.0e7;          // ns of simulated time, then the run is void
  localparam int  IDLE_CYC  = 1000;
  localparam int  RD_WAIT   = 1024;           // read time-out of the specification, clk cycles
  localparam int  PGM_WAIT  = 4096;           // program time-out of the specification
  localparam int  STEP      = 200;            // OTP program step, clk cycles a bit
  localparam int  N_RANDOM  = 10000;
  localparam int  SEED      = 20261225;

  //---- register map ------------------------------------------------------------------------------
  localparam logic [1:0] A_TRIM    = 2'd0;
  localparam logic [1:0] A_CTRL    = 2'd1;
  localparam logic [1:0] A_STATUS  = 2'd2;
  localparam logic [1:0] A_PROG    = 2'd3;
  localparam logic [7:0] KEY       = 8'hA5;
  localparam logic [7:0] S_VALID   = 8'h01;
  localparam logic [7:0] S_BLANK   = 8'h02;
  localparam logic [7:0] S_CORRUPT = 8'h04;
  localparam logic [7:0] S_LOCK    = 8'h08;
  localparam logic [7:0] S_BUSY    = 8'h10;
  localparam logic [7:0] S_FAIL    = 8'h20;

  //---- OTP parts ---------------------------------------------------------------------------------
  localparam logic [5:0] CODE_A     = 6'b010101;  // factory word; torn code, bit 0 set
  localparam logic [5:0] CODE_B     = 6'b101010;  // torn code, bit 0 clear
  localparam int         P_MAIN     = 0;          // blank, junk outside ack
  localparam int         P_DEAD     = 1;          // never answers
  localparam int         P_STALL    = 2;          // blank, dead at the program, no bit set
  localparam int         P_RD_EDGE  = 3;          // CODE_A, ack on the read's last cycle
  localparam int         P_RD_LATE  = 4;          // CODE_A, ack one cycle late
  localparam int         P_PGM_EDGE = 5;          // blank, program in 12 x 341 = 4092 cycles
  localparam int         P_PGM_LATE = 6;          // blank, program in 12 x 342 = 4104 cycles
  localparam int         P_ONES     = 7;          // all twelve bits set
  localparam int         P_WEAK     = 8;          // blank, bit 11 cannot be set
  localparam int         P_MUTE     = 9;          // blank, answers the load and the program only
  localparam int         P_TORN     = 10;         // 2 x 12: power lost after k = 0..11 steps
  localparam int         NP         = P_TORN + 24;

  function automatic logic [11:0] otp_word(input logic [5:0] c);
    return {~c, c};
  endfunction

  function automatic logic [11:0] init_of(input int p);
    if (p == P_RD_EDGE || p == P_RD_LATE) return otp_word(CODE_A);
    if (p == P_ONES)                      return 12'hfff;
    return 12'h000;
  endfunction

  function automatic int latency_of(input int p);
    if (p == P_RD_EDGE) return RD_WAIT - 1;
    if (p == P_RD_LATE) return RD_WAIT;
    return 8;
  endfunction

  function automatic int step_of(input int p);
    if (p == P_PGM_EDGE) return 341;
    if (p == P_PGM_LATE) return 342;
    return STEP;
  endfunction

  function automatic int stop_of(input int p);
    if (p == P_STALL) return 0;
    if (p >= P_TORN)  return (p - P_TORN) % 12;
    return 12;
  endfunction

  //---- signals -----------------------------------------------------------------------------------
  logic        clk = 1'b0;
  logic        clk_run = 1'b1;
  logic        por_n;
  logic [1:0]  addr;
  logic        we;
  logic [7:0]  wdata;
  logic [7:0]  rdata;
  logic [5:0]  byp;
  logic        pd;
  logic        otp_rd, otp_pgm, otp_ack;
  logic [11:0] otp_wdata, otp_rdata;
  int          part = P_MAIN;

  wire  [NP-1:0]       p_rd, p_pgm, p_ack;
  wire  [NP-1:0][11:0] p_rdata, p_word;

  real         temp_c = 27.0;
  real         vdd    = 1.8;
  real         vref;
  real         temps [3];

  int          reset_code;
  int          checks   = 0;
  int          failures = 0;
  string       name     = "";
  int          case_checks, case_failures, case_proto;

  // OTP protocol monitor
  int          proto_bad    = 0;
  int          pgm_requests = 0;
  int          rd_edges     = 0;
  int          pgm_edges    = 0;
  bit          seen         = 1'b0;
  logic        prev_rd, prev_pgm, prev_ack;
  logic [11:0] prev_wdata;

  //---- clock, DUT, OTP parts, model --------------------------------------------------------------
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

  for (genvar p = 0; p < NP; p++) begin : g_part
    otp_model #(
      .INIT_WORD  (init_of(p)),
      .RD_LATENCY (latency_of(p)),
      .PGM_STEP   (step_of(p)),
      .STOP_BITS  (stop_of(p)),
      .NO_ACK     (p == P_DEAD),
      .ANSWERS    (p == P_MUTE ? 2 : -1),
      .WEAK_BITS  (p == P_WEAK ? 12'h800 : 12'h000),
      .JUNK       (p % 2 == 0)                // X or junk outside ack, every other part
    ) u_otp (
      .clk       (clk),
      .por_n     (por_n),
      .otp_rd    (p_rd[p]),
      .otp_pgm   (p_pgm[p]),
      .otp_wdata (otp_wdata),
      .otp_rdata (p_rdata[p]),
      .otp_ack   (p_ack[p])
    );
    assign p_rd[p]   = otp_rd  && part == p;
    assign p_pgm[p]  = otp_pgm && part == p;
    assign p_word[p] = u_otp.word;
  end
  assign otp_rdata = p_rdata[part];
  assign otp_ack   = p_ack[part];

  gostrim_vref u_vref (
    .byp    (byp),
    .pd     (pd),
    .temp_c (temp_c),
    .vdd    (vdd),
    .vref   (vref)
  );

  //---- helpers -----------------------------------------------------------------------------------
  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL  %0.1f ns  %s: %s", $realtime, name, what);
    end
  endtask

  task automatic begin_case(input string n);
    name          = n;
    case_checks   = checks;
    case_failures = failures;
    case_proto    = proto_bad;
  endtask

  task automatic end_case;
    check(proto_bad == case_proto,
          $sformatf("%0d OTP protocol violations", proto_bad - case_proto));
    $display("case  %-16s checks %6d  failures %0d", name, checks - case_checks,
             failures - case_failures);
  endtask

  task automatic idle(input int n);
    repeat (n) @(negedge clk);
  endtask

  // bus inputs change on the falling edge, the register takes them on the rising one
  task automatic write(input logic [1:0] a, input logic [7:0] d);
    @(negedge clk);
    addr  = a;
    we    = 1'b1;
    wdata = d;
    @(negedge clk);
    we    = 1'b0;
  endtask

  task automatic read(input logic [1:0] a, output logic [7:0] d);
    addr = a;
    #1 d = rdata;
  endtask

  task automatic check_code(input logic [5:0] c, input string what);
    logic [7:0] d;
    read(A_TRIM, d);
    check(d   === {2'b00, c}, $sformatf("%s: TRIM %h, expected %h", what, d, {2'b00, c}));
    check(byp === ~c,         $sformatf("%s: byp %b, expected %b", what, byp, ~c));
  endtask

  task automatic check_status(input logic [7:0] s, input string what);
    logic [7:0] d;
    read(A_STATUS, d);
    check(d === s, $sformatf("%s: STATUS %h, expected %h", what, d, s));
  endtask

  task automatic check_word(input logic [11:0] w, input string what);
    check(p_word[part] === w, $sformatf("%s: OTP word %h, expected %h", what, p_word[part], w));
  endtask

  task automatic check_pd(input logic v, input string what);
    logic [7:0] d;
    read(A_CTRL, d);
    check(d === {7'b0, v}, $sformatf("%s: CTRL %h, expected %h", what, d, {7'b0, v}));
    check(pd === v,        $sformatf("%s: pd %b, expected %b", what, pd, v));
    if (v) check(vref == 0.0, $sformatf("%s: VREF %.6f V in power-down", what, vref));
  endtask

  task automatic check_bits(input logic [7:0] mask, input logic [7:0] s, input string what);
    logic [7:0] d;
    read(A_STATUS, d);
    check((d & mask) === s, $sformatf("%s: STATUS %h, expected %h under mask %h", what, d, s,
                                      mask));
  endtask

  // polls STATUS each cycle until BUSY clears; more than n cycles fails
  task automatic wait_ready(input int n, input string what);
    logic [7:0] d;
    int         k;
    k = 0;
    read(A_STATUS, d);
    while (d[4] !== 1'b0 && k < n) begin
      @(negedge clk);
      k++;
      read(A_STATUS, d);
    end
    check(d[4] === 1'b0, $sformatf("%s: BUSY still set after %0d cycles", what, k));
  endtask

  // power off, the part swapped, power on; por_n rises between clock edges
  task automatic power_on(input int p);
    @(negedge clk);
    por_n = 1'b0;
    part  = p;
    idle(2);
    #3 por_n = 1'b1;
  endtask

  task automatic read_vref(input logic [5:0] c, output real v);
    write(A_TRIM, {2'b00, c});
    v = vref;
  endtask

  //---- OTP protocol monitor ----------------------------------------------------------------------
  // requests held until ack or the time-out, dropped after their ack, never both, word stable
  task automatic proto(input string what);
    proto_bad++;
    if (proto_bad <= 10) $display("PROTO  %0.1f ns  %s: %s", $realtime, name, what);
  endtask

  always @(posedge clk or negedge por_n)
    if (!por_n) begin
      seen      = 1'b0;
      rd_edges  = 0;
      pgm_edges = 0;
    end else begin
      if (otp_rd !== 1'b0 && otp_rd !== 1'b1)   proto("otp_rd unknown");
      if (otp_pgm !== 1'b0 && otp_pgm !== 1'b1) proto("otp_pgm unknown");
      if (otp_rd && otp_pgm)                    proto("read and program together");
      if (otp_pgm && !(seen && prev_pgm))       pgm_requests++;
      if (seen) begin
        if (prev_rd && !otp_rd && !prev_ack && rd_edges < RD_WAIT)
          proto($sformatf("read dropped after %0d cycles, no ack", rd_edges));
        if (prev_pgm && !otp_pgm && !prev_ack && pgm_edges < PGM_WAIT)
          proto($sformatf("program dropped after %0d cycles, no ack", pgm_edges));
        if (prev_ack && prev_rd && otp_rd)      proto("read held after its ack");
        if (prev_ack && prev_pgm && otp_pgm)    proto("program held after its ack");
        if (prev_pgm && otp_pgm && otp_wdata !== prev_wdata)
          proto($sformatf("otp_wdata %h -> %h while programming", prev_wdata, otp_wdata));
      end
      rd_edges   = otp_rd  ? rd_edges + 1  : 0;
      pgm_edges  = otp_pgm ? pgm_edges + 1 : 0;
      prev_rd    = otp_rd;
      prev_pgm   = otp_pgm;
      prev_ack   = otp_ack;
      prev_wdata = otp_wdata;
      seen       = 1'b1;
    end

  //---- watchdog ----------------------------------------------------------------------------------
  initial begin
    #(T_LIMIT);
    $fatal(1, "gostrim_trim_tb: no end within %0.0f ns of simulated time", T_LIMIT);
  end

  //---- checks ------------------------------------------------------------------------------------
  initial begin : main
    logic [5:0]  other, rc, c;
    logic [7:0]  d;
    logic [11:0] w;
    int          n0, seed, r, p;
    logic        pd_exp;
    real         v0, v1, vk, ratio, lo, hi, vprev, vc;

    if (!$value$plusargs("reset_code=%d", reset_code) || reset_code < 0 || reset_code > 63)
      $fatal(1, "gostrim_trim_tb: no +reset_code=0..63 (trim/map.json)");
    rc    = 6'(reset_code);
    other = ~rc;                              // differs from the reset code in every bit

    //---- reset value, blank part ------------------------------------------------------------
    begin_case("reset");
    por_n = 1'bx;                             // X -> 0 is a falling edge: no race at time 0
    addr  = A_TRIM;
    we    = 1'b0;
    wdata = 8'd0;
    #1 por_n = 1'b0;
    idle(4);
    check_code(rc, "reset held");
    check_status(S_BUSY, "reset held");
    check_pd(1'b0, "reset held");
    #3 por_n = 1'b1;
    idle(2);
    check_code(rc, "loading");
    check_status(S_BUSY, "loading");
    write(A_TRIM, {2'b00, other});            // ignored while BUSY
    check_code(rc, "TRIM write while loading");
    wait_ready(RD_WAIT, "load");
    end_case();

    begin_case("blank");
    check_status(S_BLANK, "blank part");
    check_code(rc, "blank part");
    check_word(12'h000, "blank part");
    end_case();

    //---- every code written, read back, and inverted onto byp --------------------------------
    begin_case("codes");
    for (int k = 0; k < 64; k++) begin
      write(A_TRIM, 8'(k));
      check_code(6'(k), $sformatf("code %0d", k));
    end
    write(A_TRIM, 8'hc0 | 8'(other));         // bits 7:6 are not stored
    check_code(other, "bits 7:6 set");
    check_status(S_BLANK, "after the writes");
    check_word(12'h000, "after the writes");
    end_case();

    //---- bit order ---------------------------------------------------------------------------
    // VREF = VT + n*UT*F(a*(N0 + code)), where F' = 1/(2(sqrt(1+i) - 1)) falls and
    // i*F' = (sqrt(1+i) + 1)/2 rises with i. So the step to code 2^k over 2^k steps to code 1
    // lies in [N0*ln(1 + 2^k/N0)/2^k, (N0 + 1)/N0] for any positive parameters, temperature and
    // supply (0.725 to 1.026 at k = 5 with N0 = 38). Reversed, it is dV(2^(5-k)) / (2^k dV(32)),
    // below 2^-k and so below the band for every k > 0.
    begin_case("bit order");
    read_vref(6'd0, v0);
    read_vref(6'd1, v1);
    check(v1 > v0, $sformatf("VREF(1) %.6f V not above VREF(0) %.6f V", v1, v0));
    for (int k = 0; k < 6; k++) begin
      write(A_TRIM, 8'(1 << k));
      check(byp === ~6'(1 << k), $sformatf("code 1<<%0d: byp %b, only bit %0d low expected",
                                           k, byp, k));
      vk    = vref;
      ratio = (vk - v0) / ((2.0 ** k) * (v1 - v0));
      lo    = N0 * $ln(1.0 + (2.0 ** k) / N0) / (2.0 ** k);
      hi    = (N0 + 1.0) / N0;
      check(ratio >= lo && ratio <= hi,
            $sformatf("step to 1<<%0d is %.4f x 2^k steps to 1, band %.4f to %.4f",
                      k, ratio, lo, hi));
    end
    end_case();

    //---- VREF rises strictly with code at 1.8 V ----------------------------------------------
    begin_case("rising");
    temps[0] = -20.0;
    temps[1] =  27.0;
    temps[2] =  80.0;
    vdd      =  1.8;
    foreach (temps[i]) begin
      temp_c = temps[i];
      read_vref(6'd0, vprev);
      check(vprev == vprev, $sformatf("%0.0f C: VREF(0) is not a number", temp_c));
      for (int k = 1; k < 64; k++) begin
        read_vref(6'(k), vc);
        check(vc > vprev, $sformatf("%0.0f C: VREF(%0d) %.6f V not above VREF(%0d) %.6f V",
                                    temp_c, k, vc, k - 1, vprev));
        vprev = vc;
      end
    end
    temp_c = 27.0;
    end_case();

    //---- a bus cycle with we low changes nothing, whatever addr and wdata hold ---------------
    begin_case("we low");
    write(A_TRIM, 8'h15);
    for (int a = 0; a < 4; a++) begin
      for (int k = 0; k < 256; k++) begin
        @(negedge clk);
        addr  = 2'(a);
        wdata = 8'(k);
      end
      @(negedge clk);
      check_code(6'h15, $sformatf("addr %0d, every wdata", a));
      check_status(S_BLANK, $sformatf("addr %0d, every wdata", a));
      check_pd(1'b0, $sformatf("addr %0d, every wdata", a));
    end
    @(negedge clk);
    addr  = 2'bx;
    wdata = 8'bx;
    idle(4);
    check_code(6'h15, "addr and wdata X");
    check_status(S_BLANK, "addr and wdata X");
    check_word(12'h000, "we low");
    wdata = 8'd0;
    end_case();

    //---- nothing but por_n restores the reset code -------------------------------------------
    begin_case("por only");
    write(A_TRIM, {2'b00, other});
    idle(IDLE_CYC);
    check_code(other, "long idle");
    addr  = A_TRIM;
    wdata = {2'b00, rc};
    idle(IDLE_CYC);
    check_code(other, "reset code on wdata, we low");
    @(negedge clk);
    clk_run = 1'b0;                           // clock stopped low
    #(100 * T_CLK);
    check_code(other, "clock stopped");
    clk_run = 1'b1;
    idle(4);
    check_code(other, "clock restarted");
    #3 por_n = 1'b0;                          // between edges: asynchronous
    #1 check_code(rc, "por_n low, no clock edge");
    #2 por_n = 1'b1;
    idle(2);
    check_code(rc, "after por_n pulse");
    wait_ready(RD_WAIT, "after por_n pulse");
    write(A_TRIM, {2'b00, other});
    @(negedge clk);
    por_n = 1'b0;
    addr  = A_TRIM;
    we    = 1'b1;                             // a write while held in reset
    wdata = {2'b00, other};
    idle(3);
    check_code(rc, "write during reset");
    we = 1'b0;
    #3 por_n = 1'b1;
    idle(2);
    check_code(rc, "after reset with a write");
    wait_ready(RD_WAIT, "after reset with a write");
    check_code(rc, "loaded blank");
    check_status(S_BLANK, "loaded blank");
    end_case();

    //---- CTRL.pd while idle and while loading ------------------------------------------------
    begin_case("pd");
    write(A_CTRL, 8'h01);
    check_pd(1'b1, "pd written");
    write(A_CTRL, 8'hfe);                     // bits 7:1 are not stored
    check_pd(1'b0, "pd cleared, bits 7:1 set");
    check(vref > 0.0, $sformatf("VREF %.6f V after power-down", vref));
    write(A_CTRL, 8'h01);
    power_on(P_MAIN);
    check_pd(1'b0, "after power-on");
    write(A_CTRL, 8'h01);
    check_status(S_BUSY, "pd written while loading");
    check_pd(1'b1, "written while loading");
    wait_ready(RD_WAIT, "load");
    check_pd(1'b1, "after the load");
    write(A_CTRL, 8'h00);
    check_pd(1'b0, "cleared");
    check_status(S_BLANK, "after pd writes");
    end_case();

    //---- wrong key, key while loading --------------------------------------------------------
    begin_case("wrong key");
    write(A_TRIM, {2'b00, other});
    n0 = pgm_requests;
    for (int k = 0; k < 256; k++)
      if (8'(k) != KEY) write(A_PROG, 8'(k));
    check_status(S_BLANK, "every other PROG value");
    check(pgm_requests == n0, $sformatf("%0d program requests", pgm_requests - n0));
    write(A_TRIM, {2'b00, KEY[5:0]});         // the key at every other address
    write(A_CTRL, KEY);
    write(A_STATUS, KEY);
    check_pd(1'b1, "key on CTRL");
    write(A_CTRL, 8'h00);
    check_status(S_BLANK, "key at other addresses");
    check(pgm_requests == n0, $sformatf("%0d program requests", pgm_requests - n0));
    power_on(P_MAIN);
    write(A_PROG, KEY);                       // refused while BUSY
    check_status(S_BUSY, "key while loading");
    wait_ready(RD_WAIT, "load");
    idle(4);
    check_status(S_BLANK, "key while loading");
    check(pgm_requests == n0, $sformatf("%0d program requests", pgm_requests - n0));
    check_word(12'h000, "no program");
    end_case();

    //---- program -----------------------------------------------------------------------------
    begin_case("program");
    write(A_TRIM, {2'b00, other});
    check_code(other, "TRIM read back");
    write(A_PROG, KEY);
    check_bits(S_BUSY | S_VALID | S_LOCK | S_FAIL, S_BUSY, "programming");
    check(otp_pgm === 1'b1, "no program request");
    write(A_TRIM, {2'b00, rc});               // ignored while BUSY
    check_code(other, "TRIM write while programming");
    write(A_CTRL, 8'h01);
    check_pd(1'b1, "pd written while programming");
    write(A_CTRL, 8'h00);
    check_pd(1'b0, "pd cleared while programming");
    wait_ready(PGM_WAIT + RD_WAIT, "program");
    check_status(S_VALID | S_LOCK, "programmed");
    check_word(otp_word(other), "programmed");
    check_code(other, "programmed");
    end_case();

    begin_case("second program");
    n0 = pgm_requests;
    write(A_PROG, KEY);
    check_status(S_VALID | S_LOCK, "second key");
    check(pgm_requests == n0, "second key: a program request");
    check_word(otp_word(other), "second key");
    end_case();

    begin_case("locked write");
    for (int k = 0; k < 64; k++) begin
      write(A_TRIM, 8'(k));
      check_code(other, $sformatf("TRIM write %0d when locked", k));
    end
    write(A_CTRL, 8'h01);
    check_pd(1'b1, "pd when locked");
    write(A_CTRL, 8'h00);
    check_pd(1'b0, "pd when locked");
    check_status(S_VALID | S_LOCK, "locked");
    end_case();

    //---- programmed part after a new power-on ------------------------------------------------
    begin_case("reload");
    power_on(P_MAIN);
    check_code(rc, "loading");
    check_status(S_BUSY, "loading");
    wait_ready(RD_WAIT, "load");
    check_code(other, "loaded");
    check_status(S_VALID | S_LOCK, "loaded");
    write(A_TRIM, {2'b00, rc});
    check_code(other, "TRIM write after the load");
    n0 = pgm_requests;
    write(A_PROG, KEY);
    check_status(S_VALID | S_LOCK, "key after the load");
    check(pgm_requests == n0, "key after the load: a program request");
    end_case();

    //---- random bus traffic on the locked part -----------------------------------------------
    begin_case("random");
    seed   = SEED;
    pd_exp = 1'b0;
    n0     = pgm_requests;
    for (int i = 0; i <= N_RANDOM; i++) begin
      @(negedge clk);
      if (i > 0)
        check(byp === ~other && pd === pd_exp && p_word[part] === otp_word(other),
              $sformatf("write %0d (addr %0d, we %b, wdata %h): byp %b, pd %b, OTP word %h",
                        i, addr, we, wdata, byp, pd, p_word[part]));
      if (i == N_RANDOM) break;
      r     = $random(seed);
      addr  = r[1:0];
      we    = r[2];
      wdata = r[4:3] == 2'b00 ? KEY : r[15:8];  // the key one time in four
      if (we && addr == A_CTRL) pd_exp = wdata[0];
    end
    we = 1'b0;
    check_code(other, "after the writes");
    check_status(S_VALID | S_LOCK, "after the writes");
    check(pgm_requests == n0, $sformatf("%0d program requests", pgm_requests - n0));
    write(A_CTRL, 8'h00);
    end_case();

    //---- OTP that never answers --------------------------------------------------------------
    begin_case("dead read");
    power_on(P_DEAD);
    repeat (RD_WAIT) @(posedge clk);
    @(negedge clk);
    check_status(S_CORRUPT | S_LOCK, "1024 cycles after por_n");
    check_code(rc, "no answer");
    write(A_TRIM, {2'b00, other});
    check_code(rc, "TRIM write");
    n0 = pgm_requests;
    write(A_PROG, KEY);
    check(pgm_requests == n0, "key: a program request");
    check_status(S_CORRUPT | S_LOCK, "key");
    end_case();

    begin_case("dead program");
    power_on(P_STALL);
    wait_ready(RD_WAIT, "load");
    check_status(S_BLANK, "blank");
    write(A_TRIM, {2'b00, other});
    @(negedge clk);
    addr  = A_PROG;
    we    = 1'b1;
    wdata = KEY;
    @(posedge clk);                           // E0: the key taken
    @(negedge clk);
    we    = 1'b0;
    repeat (PGM_WAIT) @(posedge clk);
    @(negedge clk);
    read(A_STATUS, d);
    check(d[5:3] == 3'b101 && d[0] == 1'b0,
          $sformatf("4096 cycles after the key: STATUS %h, PROG_FAIL and LOCK only", d));
    check_code(other, "failed program");
    check_word(12'h000, "failed program");
    write(A_TRIM, {2'b00, rc});
    check_code(other, "TRIM write after the failure");
    end_case();

    // the read-back unanswered: either time-out of the specification ends it
    begin_case("dead read-back");
    power_on(P_MUTE);
    wait_ready(RD_WAIT, "load");
    write(A_TRIM, {2'b00, other});
    write(A_PROG, KEY);
    r = 0;
    while (otp_rd !== 1'b1 && r < PGM_WAIT) begin
      @(negedge clk);
      r++;
    end
    check(otp_rd === 1'b1, $sformatf("no read-back request %0d cycles after the key", r));
    repeat (PGM_WAIT) @(posedge clk);
    @(negedge clk);
    read(A_STATUS, d);
    check(d[5:3] == 3'b101 && d[0] == 1'b0,
          $sformatf("4096 cycles after the read-back's start: STATUS %h, PROG_FAIL and LOCK only",
                    d));
    check_word(otp_word(other), "programmed, not read back");
    power_on(P_MUTE);
    wait_ready(RD_WAIT, "reload");
    check_status(S_VALID | S_LOCK, "reload");
    check_code(other, "reload");
    end_case();

    //---- time-outs at their bounds -----------------------------------------------------------
    begin_case("time-out bounds");
    power_on(P_RD_EDGE);
    wait_ready(RD_WAIT, "ack on cycle 1024");
    check_status(S_VALID | S_LOCK, "ack on cycle 1024");
    check_code(CODE_A, "ack on cycle 1024");
    power_on(P_RD_LATE);
    wait_ready(RD_WAIT, "ack on cycle 1025");
    check_status(S_CORRUPT | S_LOCK, "ack on cycle 1025");
    check_code(rc, "ack on cycle 1025");
    idle(8);                                  // the late ack has come and gone
    check_status(S_CORRUPT | S_LOCK, "after the late ack");
    check_code(rc, "after the late ack");
    power_on(P_PGM_EDGE);
    wait_ready(RD_WAIT, "load");
    write(A_TRIM, {2'b00, other});
    write(A_PROG, KEY);
    wait_ready(PGM_WAIT + RD_WAIT, "program in 4092 cycles");
    check_status(S_VALID | S_LOCK, "program in 4092 cycles");
    check_word(otp_word(other), "program in 4092 cycles");
    power_on(P_PGM_LATE);
    wait_ready(RD_WAIT, "load");
    write(A_TRIM, {2'b00, other});
    write(A_PROG, KEY);
    wait_ready(PGM_WAIT + RD_WAIT, "program in 4104 cycles");
    read(A_STATUS, d);
    check(d[5:3] == 3'b101 && d[0] == 1'b0,
          $sformatf("program in 4104 cycles: STATUS %h, PROG_FAIL and LOCK only", d));
    idle(24);                                 // the late ack has come and gone
    read(A_STATUS, d);
    check(d[5:3] == 3'b101 && d[0] == 1'b0,
          $sformatf("after the late ack: STATUS %h, PROG_FAIL and LOCK only", d));
    check_word(otp_word(other), "the OTP ends its program");
    power_on(P_PGM_LATE);
    wait_ready(RD_WAIT, "reload");
    check_status(S_VALID | S_LOCK, "reload");
    check_code(other, "reload");
    end_case();

    //---- words that are not {~code, code} ----------------------------------------------------
    begin_case("all ones");
    power_on(P_ONES);
    wait_ready(RD_WAIT, "load");
    check_status(S_CORRUPT | S_LOCK, "word fff");
    check_code(rc, "word fff");
    end_case();

    //---- a word read back unlike the one written -------------------------------------------
    begin_case("weak bit");
    power_on(P_WEAK);
    wait_ready(RD_WAIT, "load");
    write(A_TRIM, {2'b00, CODE_A});           // bit 11 of its word set
    write(A_PROG, KEY);
    wait_ready(PGM_WAIT + RD_WAIT, "program");
    read(A_STATUS, d);
    check(d[5:3] == 3'b101 && d[0] == 1'b0,
          $sformatf("read back %h: STATUS %h, PROG_FAIL and LOCK only", p_word[part], d));
    check_word(otp_word(CODE_A) & 12'h7ff, "bit 11 not set");
    check_code(CODE_A, "failed program");
    power_on(P_WEAK);
    wait_ready(RD_WAIT, "reload");
    check_status(S_CORRUPT | S_LOCK, "reload");
    check_code(rc, "reload");
    end_case();

    // power lost after k of the twelve program steps, then a new power-on
    begin_case("torn");
    for (int j = 0; j < 2; j++)
      for (int k = 0; k < 12; k++) begin
        c = j == 0 ? CODE_A : CODE_B;
        p = P_TORN + 12 * j + k;
        power_on(p);
        wait_ready(RD_WAIT, $sformatf("code %0d, k %0d: load", c, k));
        write(A_TRIM, {2'b00, c});
        write(A_PROG, KEY);
        idle(k * STEP + 4);
        check_bits(S_BUSY | S_VALID | S_LOCK | S_FAIL, S_BUSY,
                   $sformatf("code %0d, k %0d: power lost", c, k));
        power_on(p);
        wait_ready(RD_WAIT, $sformatf("code %0d, k %0d: reload", c, k));
        // CODE_A tears into a corrupt word at every k > 0; CODE_B is blank at k = 1 and, its
        // bit 11 clear, whole at k = 11
        w = otp_word(c) & 12'((1 << k) - 1);
        check_word(w, $sformatf("code %0d, k %0d", c, k));
        if (w == otp_word(c)) begin
          check_status(S_VALID | S_LOCK, $sformatf("code %0d, k %0d, whole word %h", c, k, w));
          check_code(c, $sformatf("code %0d, k %0d, whole word %h", c, k, w));
        end else begin
          check_status(w == 12'h000 ? S_BLANK : S_CORRUPT | S_LOCK,
                       $sformatf("code %0d, k %0d, word %h", c, k, w));
          check_code(rc, $sformatf("code %0d, k %0d, word %h", c, k, w));
        end
      end
    end_case();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
