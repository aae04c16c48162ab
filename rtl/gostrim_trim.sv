// ---------------------------------------------------------------------------------------------
// gostrim_trim.sv   GOSTRIM trim register backed by an OTP word
// ---------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

module gostrim_trim (
  input  logic        clk,        // register bus, up to 50 MHz
  input  logic        por_n,      // power-on reset, asynchronous, the only reset
  input  logic [1:0]  addr,
  input  logic        we,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,      // combinational read of addr
  output logic [5:0]  byp,        // NOT code
  output logic        pd,         // CTRL.pd
  output logic        otp_rd,     // read request, held until otp_ack
  output logic        otp_pgm,    // program request, held until otp_ack
  output logic [11:0] otp_wdata,  // word to program, stable while otp_pgm
  input  logic [11:0] otp_rdata,  // valid while otp_ack is high
  input  logic        otp_ack     // one clk cycle, ends the request
);
  `include "gen/gostrim_map.svh"

  //---- map ------------------------------------------------------------------------------------
  localparam logic [1:0] A_TRIM   = 2'd0;
  localparam logic [1:0] A_CTRL   = 2'd1;
  localparam logic [1:0] A_STATUS = 2'd2;
  localparam logic [1:0] A_PROG   = 2'd3;
  localparam logic [7:0] KEY      = 8'hA5;
  // request time-outs in clk cycles
  localparam int unsigned RD_CYCLES  = 1024;
  localparam int unsigned PGM_CYCLES = 4096;

  typedef enum logic [1:0] {LOAD, IDLE, PROGRAM, VERIFY} state_t;

  state_t      state;
  logic [5:0]  code;
  logic        ctrl_pd;
  logic        valid, blank, corrupt, lock, prog_fail;
  logic [11:0] cycles;

  // OTP word {~code, code}: a programmed word has six ones, so a word with bits missing fails
  function automatic logic complement_ok(input logic [11:0] w);
    return w[11:6] == ~w[5:0];
  endfunction

  logic        busy, rd_timeout, pgm_timeout;
  logic [11:0] word;
  assign busy        = state != IDLE;
  assign word        = {~code, code};
  assign rd_timeout  = cycles == 12'(RD_CYCLES - 1);
  assign pgm_timeout = cycles == 12'(PGM_CYCLES - 1);

  //---- state, code, flags ---------------------------------------------------------------------
  // no bus reset: a bus clear would move a trimmed VREF (review R7)
  always_ff @(posedge clk or negedge por_n)
    if (!por_n) begin
      state     <= LOAD;
      code      <= RESET_CODE;
      ctrl_pd   <= 1'b0;
      valid     <= 1'b0;
      blank     <= 1'b0;
      corrupt   <= 1'b0;
      lock      <= 1'b0;
      prog_fail <= 1'b0;
      cycles    <= '0;
    end else begin
      // CTRL: writable at any time
      if (we && addr == A_CTRL)
        ctrl_pd <= wdata[0];
      case (state)
        // one read after reset: valid loads and locks, blank leaves the reset code open,
        // anything else (or no answer) keeps the reset code and locks
        LOAD:
          if (otp_ack) begin
            state  <= IDLE;
            cycles <= '0;
            if (otp_rdata == '0)
              blank <= 1'b1;
            else if (complement_ok(otp_rdata)) begin
              code  <= otp_rdata[5:0];
              valid <= 1'b1;
              lock  <= 1'b1;
            end else begin
              corrupt <= 1'b1;
              lock    <= 1'b1;
            end
          end else if (rd_timeout) begin
            state   <= IDLE;
            cycles  <= '0;
            corrupt <= 1'b1;
            lock    <= 1'b1;
          end else
            cycles <= cycles + 1'b1;
        IDLE:
          if (we && addr == A_TRIM && !lock)
            code <= wdata[5:0];
          else if (we && addr == A_PROG && wdata == KEY && !lock && blank) begin
            state  <= PROGRAM;
            cycles <= '0;
          end
        // program {~code, code}, then read it back
        PROGRAM:
          if (otp_ack) begin
            state  <= VERIFY;
            cycles <= '0;
          end else if (pgm_timeout) begin
            state     <= IDLE;
            cycles    <= '0;
            blank     <= 1'b0;
            prog_fail <= 1'b1;
            lock      <= 1'b1;
          end else
            cycles <= cycles + 1'b1;
        VERIFY:
          if (otp_ack || rd_timeout) begin
            state  <= IDLE;
            cycles <= '0;
            blank  <= 1'b0;
            lock   <= 1'b1;
            if (otp_ack && otp_rdata == word)
              valid <= 1'b1;
            else
              prog_fail <= 1'b1;
          end else
            cycles <= cycles + 1'b1;
        default: state <= IDLE;
      endcase
    end

  //---- outputs ----------------------------------------------------------------------------------
  assign otp_rd    = state == LOAD || state == VERIFY;
  assign otp_pgm   = state == PROGRAM;
  // code cannot change while busy: the word holds for the whole request
  assign otp_wdata = word;
  assign byp       = ~code;          // set bit opens switch k, inserts group k (trim/map.json)
  assign pd        = ctrl_pd;

  always_comb
    case (addr)
      A_TRIM:   rdata = {2'b00, code};
      A_CTRL:   rdata = {7'b0, ctrl_pd};
      A_STATUS: rdata = {2'b00, prog_fail, busy, lock, corrupt, blank, valid};
      default:  rdata = 8'h00;
    endcase
endmodule
