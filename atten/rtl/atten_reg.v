// atten_reg -- serial control register of the 4-setting stepped attenuator
// (ORLA issue 5).  Verilog-2005, synthesizable, one clock domain.
//
// Ports
//   clk       in   shift/load clock, rising-edge active
//   rst_n     in   asynchronous reset, active low
//   sdata     in   serial data, MSB first
//   load      in   load strobe, sampled on the rising clk edge
//   gain_sel  out  [1:0] latched setting k = 0..3, attenuation = 6*k dB
//   sw6_on    out  bit0:  attenuating path of the 6 dB section on
//   sw6_off   out  ~bit0: bypass of the 6 dB section on
//   sw12_on   out  bit1:  attenuating path of the 12 dB section on
//   sw12_off  out  ~bit1: bypass of the 12 dB section on
//
// Protocol (all on rising clk edges; change sdata/load away from the edge)
//   * Every rising edge shifts sdata into a 2-bit shift register:
//       sr <= {sr[0], sdata}
//     so a word is sent MSB (bit1) first, then bit0.  Any number of extra
//     bits may precede a word; only the last two bits clocked in count.
//   * A rising edge with load = 1 copies the shift-register content as it
//     was BEFORE that edge (i.e. the last two bits clocked in on earlier
//     edges) into the output latch.  The sdata bit present on the load edge
//     is shifted in as well but is not part of the word (don't care).
//     Write of code k:  edge1 sdata=k[1] load=0,  edge2 sdata=k[0] load=0,
//                       edge3 load=1 (sdata don't care).
//   * Without load = 1 the outputs never change (shifting is invisible).
//   * Outputs change only on a rising clk edge with load = 1 or on reset.
//
// Reset (rst_n = 0, asynchronous): shift register = 2'b00 and
//   gain_sel = 2'b00 = maximum gain (attenuation 0 dB):
//   sw6_on = 0, sw6_off = 1, sw12_on = 0, sw12_off = 1 (both bypasses on).
//
// Decode: bit0 enables the 6 dB section, bit1 the 12 dB section.
//   k=0: 0 dB, k=1: 6 dB, k=2: 12 dB, k=3: 18 dB.
//   All five outputs are flip-flop outputs (decoded before the register),
//   so they are glitch-free; on/off of a section are exact complements.
`timescale 1ns/1ps
module atten_reg (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       sdata,
    input  wire       load,
    output reg  [1:0] gain_sel,
    output reg        sw6_on,
    output reg        sw6_off,
    output reg        sw12_on,
    output reg        sw12_off
);
    reg [1:0] sr;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sr       <= 2'b00;
            gain_sel <= 2'b00;
            sw6_on   <= 1'b0;
            sw6_off  <= 1'b1;
            sw12_on  <= 1'b0;
            sw12_off <= 1'b1;
        end else begin
            sr <= {sr[0], sdata};
            if (load) begin
                gain_sel <= sr;
                sw6_on   <=  sr[0];
                sw6_off  <= ~sr[0];
                sw12_on  <=  sr[1];
                sw12_off <= ~sr[1];
            end
        end
    end
endmodule
