// ---------------------------------------------------------------------------------------------
// gostrim_trim_cosim.sv   trim register and OTP as one d_cosim instance
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim (ivlng) lists a vector's bits from its MSB:
//   in  [por_n clk sel1 sel0 addr1 addr0 we wdata7 .. wdata0]
//   out [rdata7 .. rdata0 pd byp5 .. byp0]
// sel picks the bench's OTP (tb/otp_model.sv): 0 blank, 1 programmed with code 20, 2 silent.
module gostrim_trim_cosim (
  input  logic [14:0] bus_in,    // {por_n, clk, sel, addr, we, wdata}
  output logic [14:0] bus_out    // {rdata, pd, byp}
);
  logic        por_n, clk, we;
  logic [1:0]  sel, addr;
  logic [7:0]  wdata, rdata;
  logic [5:0]  byp;
  logic        pd, otp_rd, otp_pgm, otp_ack;
  logic [11:0] otp_wdata, otp_rdata;
  logic [11:0] rd_blank, rd_code20, rd_silent;
  logic        ack_blank, ack_code20, ack_silent;

  assign {por_n, clk, sel, addr, we, wdata} = bus_in;
  // 1 ns out: d_cosim then schedules every output change ahead of the analog time
  assign #1 bus_out = {rdata, pd, byp};

  gostrim_trim u_trim (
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

  //---- the three OTPs: each sees the requests, sel picks the one that answers -------------------
  otp_model #(.INIT_WORD(12'h000)) u_blank (
    .clk(clk), .por_n(por_n), .otp_rd(otp_rd), .otp_pgm(otp_pgm), .otp_wdata(otp_wdata),
    .otp_rdata(rd_blank), .otp_ack(ack_blank));
  // {~20, 20}
  otp_model #(.INIT_WORD(12'had4)) u_code20 (
    .clk(clk), .por_n(por_n), .otp_rd(otp_rd), .otp_pgm(otp_pgm), .otp_wdata(otp_wdata),
    .otp_rdata(rd_code20), .otp_ack(ack_code20));
  otp_model #(.NO_ACK(1'b1)) u_silent (
    .clk(clk), .por_n(por_n), .otp_rd(otp_rd), .otp_pgm(otp_pgm), .otp_wdata(otp_wdata),
    .otp_rdata(rd_silent), .otp_ack(ack_silent));

  always_comb
    case (sel)
      2'd1:    {otp_rdata, otp_ack} = {rd_code20, ack_code20};
      2'd2:    {otp_rdata, otp_ack} = {rd_silent, ack_silent};
      default: {otp_rdata, otp_ack} = {rd_blank, ack_blank};
    endcase
endmodule
