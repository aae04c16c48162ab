// ---------------------------------------------------------------------------------------------
// otp_model.sv   behavioural 12-bit OTP word, benches only
// ---------------------------------------------------------------------------------------------
// The kit has no OTP device: benches and the d_cosim wrapper only, never the product. Power lost
// mid-program (STOP_BITS) keeps the bits already set and never acks: the OTP's sequencer is dead
// until por_n, which restarts it and keeps the word.
`timescale 1ns / 1ps

module otp_model #(
  parameter logic [11:0] INIT_WORD  = 12'h000,  // word at time zero; 0 is blank
  parameter int          RD_LATENCY = 8,        // >= 1: request's first edge to the ack's edge
  parameter int          PGM_STEP   = 200,      // >= 2 clk cycles a bit, 12 steps a program
  parameter int          STOP_BITS  = 12,       // steps before power is lost; 12 or more: never
  parameter bit          NO_ACK     = 1'b0,     // never answers, never programs
  parameter int          ANSWERS    = -1,       // requests taken after por_n, then as NO_ACK
  parameter logic [11:0] WEAK_BITS  = 12'h000,  // bits that a program step cannot set
  parameter bit          JUNK       = 1'b0      // otp_rdata outside ack: 0 X, 1 junk words
) (
  input  logic        clk,
  input  logic        por_n,      // power-on: restarts the sequencer, keeps the word
  input  logic        otp_rd,
  input  logic        otp_pgm,
  input  logic [11:0] otp_wdata,
  output logic [11:0] otp_rdata,
  output logic        otp_ack
);
  typedef enum logic [2:0] {IDLE, READ, PROGRAM, ACK, LOST} state_t;

  state_t      state;
  logic [15:0] count;             // edges done in the read or the step
  logic [3:0]  step;              // bit being programmed
  logic        phase;             // picks the junk word
  logic [15:0] taken;             // requests since por_n
  logic        mute;
  logic [11:0] word = INIT_WORD;  // non-volatile: no reset
  logic        blow;

  assign mute = NO_ACK || (ANSWERS >= 0 && 32'(taken) >= ANSWERS);

  //---- sequencer --------------------------------------------------------------------------------
  // the request's first edge counts: ack on edge RD_LATENCY or 12*PGM_STEP after it. A request
  // withdrawn before its ack still runs to its ack
  always_ff @(posedge clk or negedge por_n)
    if (!por_n) begin
      state <= IDLE;
      count <= '0;
      step  <= '0;
      phase <= 1'b0;
      taken <= '0;
    end else begin
      phase <= ~phase;
      case (state)
        IDLE:
          if (mute)
            state <= IDLE;
          else if (otp_pgm) begin
            state <= (STOP_BITS == 0) ? LOST : PROGRAM;
            count <= 16'd1;
            step  <= '0;
            taken <= taken + 1'b1;
          end else if (otp_rd) begin
            state <= (RD_LATENCY <= 1) ? ACK : READ;
            count <= 16'd1;
            taken <= taken + 1'b1;
          end
        READ: begin
          if (count == 16'(RD_LATENCY - 1))
            state <= ACK;
          count <= count + 1'b1;
        end
        // bit step is set on its step's last edge
        PROGRAM:
          if (blow) begin
            count <= '0;
            step  <= step + 1'b1;
            if (step == 4'd11)
              state <= ACK;
            else if (32'(step) + 1 == STOP_BITS)
              state <= LOST;
          end else
            count <= count + 1'b1;
        ACK:     state <= IDLE;
        // power lost mid-program: no ack until por_n
        default: state <= LOST;
      endcase
    end

  //---- word -------------------------------------------------------------------------------------
  assign blow = state == PROGRAM && count == 16'(PGM_STEP - 1);

  always_ff @(posedge clk)
    if (blow)
      word[step] <= word[step] | (otp_wdata[step] & !WEAK_BITS[step]);

  //---- read port --------------------------------------------------------------------------------
  // junk: a valid word of another code, or the blank word
  assign otp_ack   = state == ACK;
  assign otp_rdata = otp_ack ? word :
                     !JUNK   ? 12'bx :
                     phase   ? {word[5:0], ~word[5:0]} : 12'h000;
endmodule
