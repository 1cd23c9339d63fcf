// SAR register, phase sequencer and output register of the converter.

`timescale 1ns / 1ps

module sar_logic (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        comp,
  output logic [18:0] ctrl,   // {rst, samp1, samp2, tps, samp, ns1, clr, ns0, clkc, d[9:0]}
  output logic [9:0]  code,
  output logic        valid
);

  // RESET RELEASE
  // rst_n clears everything at once, but its release is retimed to the next
  // falling clk edge, so the rising-edge registers always see it half a cycle
  // before their own edge.
  logic rst_sync_n;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) rst_sync_n <= 1'b0;
    else        rst_sync_n <= 1'b1;

  // CYCLE COUNTER
  // Held at 15 in reset, so the first rising edge after the release starts cycle 0.
  logic [3:0] cycle;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) cycle <= 4'd15;
    else             cycle <= cycle + 4'd1;

  // RISING-EDGE PHASES
  // Decoded from the cycle that is ending, so each one is valid from the edge
  // that starts its own cycle.
  logic samp1_rise, clr_rise, ns0_rise;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      samp1_rise <= 1'b0;
      clr_rise   <= 1'b0;
      ns0_rise   <= 1'b0;
    end else begin
      samp1_rise <= cycle == 4'd15 || cycle <= 4'd1;  // cycles 0 to 2
      clr_rise   <= cycle <= 4'd1;                    // cycles 1 and 2
      ns0_rise   <= cycle == 4'd13;                   // cycle 14
    end

  // FALLING-EDGE PHASES
  logic samp1_fall, tps_end, ns0_fall, samp_fall, clkc_enable;

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      samp1_fall  <= 1'b0;
      tps_end     <= 1'b0;
      ns0_fall    <= 1'b0;
      samp_fall   <= 1'b1;
      clkc_enable <= 1'b0;
    end else begin
      samp1_fall  <= samp1_rise;                       // cycle 0 falling to cycle 3 falling
      tps_end     <= cycle == 4'd2;                    // cycle 2 falling to cycle 3 falling
      ns0_fall    <= ns0_rise;                         // cycle 14 falling to cycle 15 falling
      samp_fall   <= cycle == 4'd15 || cycle <= 4'd2;  // cycle 15 falling to cycle 3 falling
      clkc_enable <= cycle >= 4'd3 && cycle <= 4'd12;  // cycle 3 falling to cycle 13 falling
    end

  // SAR REGISTER
  // An undecided or floating comparator output is taken as 0, so the register
  // never holds an unknown bit.
  logic       decision;
  logic [9:0] dac;
  logic [9:0] trial;

  assign decision = comp === 1'b1;
  assign trial    = 10'b10_0000_0000 >> (cycle - 4'd4);

  always_ff @(negedge clk or negedge rst_sync_n)
    if (!rst_sync_n)
      dac <= '0;
    else if (cycle == 4'd3)
      dac <= 10'b10_0000_0000;
    else if (cycle >= 4'd4 && cycle <= 4'd13)
      dac <= (dac & ~trial) | (trial & {10{decision}}) | (trial >> 1);
    else if (cycle == 4'd15)
      dac <= '0;

  // OUTPUT REGISTER
  // The code register is clocked only at the rising edge that starts cycle
  // 15. The enable passes the latch while clk is low and is held while clk is
  // high, so the gated clock cannot glitch.
  logic load, load_latched, code_clk;

  assign load = cycle == 4'd14;

  always_latch
    if (!clk) load_latched = load;

  assign code_clk = clk & load_latched;

  always_ff @(posedge code_clk or negedge rst_sync_n)
    if (!rst_sync_n) code <= '0;
    else             code <= dac;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) valid <= 1'b0;
    else             valid <= load;

  // PHASE OUTPUTS
  // Each gate below combines a rising-edge and a falling-edge register whose
  // changes are half a cycle apart, so only one input moves at a time and the
  // output cannot glitch. clkc_enable changes only while clk is low.
  assign ctrl = {
    ~rst_sync_n,                // rst
    samp1_rise,                 // samp1
    samp1_rise & samp1_fall,    // samp2
    samp1_rise & ~tps_end,      // tps
    samp_fall,                  // samp
    samp1_rise & ~samp1_fall,   // ns1
    clr_rise,                   // clr
    ns0_rise & ~ns0_fall,       // ns0
    clk & clkc_enable,          // clkc
    dac                         // d[9:0]
  };

endmodule
