// Self-checking testbench of sar_logic with an ideal comparator and DAC.

`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real PERIOD = 31.25;
  localparam int  CONVERSIONS = 24;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        comp = 1'b0;
  logic [18:0] ctrl;
  logic [9:0]  code;
  logic        valid;

  sar_logic dut (.clk, .rst_n, .comp, .ctrl, .code, .valid);

  always #(PERIOD / 2) clk = ~clk;

  // COMPARATOR MODEL
  // Decides on the rising edge of clkc and holds, like the SR latch. In
  // undecided mode it gives x, which the logic must read as 0.
  real input_level;   // input in LSB, ideal code is its integer part
  bit  undecided = 1'b0;

  always @(posedge ctrl[10])
    comp <= undecided ? 1'bx : input_level > real'(ctrl[9:0]);

  // EXPECTED PHASES
  // {samp1, samp2, tps, samp, ns1, clr, ns0, clkc} for one half cycle
  function automatic logic [7:0] phases(int cycle, bit second_half);
    int half = 2 * cycle + second_half;
    return {half < 6,
            half >= 1 && half < 6,
            half < 5,
            half >= 31 || half < 7,
            half == 0,
            half >= 2 && half < 6,
            half == 28,
            cycle >= 4 && cycle <= 13 && !second_half};
  endfunction

  // EXPECTED DAC WORD
  // Trial 512 from cycle 3 falling, each bit set at its own falling edge,
  // cleared at cycle 15 falling
  function automatic logic [9:0] dac_word(int cycle, bit second_half, int final_code);
    int half = 2 * cycle + second_half;
    int bit_index = 13 - cycle + !second_half;
    if (half < 7 || half >= 31) return '0;
    if (bit_index > 9)          return 10'd512;
    if (bit_index <= 0)         return 10'(final_code);
    return 10'((final_code >> bit_index << bit_index) | (1 << (bit_index - 1)));
  endfunction

  int unknown_outputs = 0;
  int failures = 0;

  task automatic check_known(string where);
    if ($isunknown({ctrl, code, valid})) begin
      unknown_outputs++;
      $display("unknown output %s at %0t: ctrl=%b code=%b valid=%b", where, $time, ctrl, code, valid);
    end
  endtask

  task automatic check_phases(int cycle, bit second_half, int final_code);
    logic [7:0] expected = phases(cycle, second_half);
    logic [9:0] word = dac_word(cycle, second_half, final_code);
    if (ctrl[17:10] !== expected || valid !== (cycle == 15)) begin
      failures++;
      $display("phase error cycle %0d half %0d: got %b valid %b, expected %b", cycle, second_half,
               ctrl[17:10], valid, expected);
    end
    if (ctrl[9:0] !== word) begin
      failures++;
      $display("dac error cycle %0d half %0d: got %b, expected %b", cycle, second_half, ctrl[9:0], word);
    end
  endtask

  task automatic check_reset_state();
    check_known("in reset");
    if (ctrl !== 19'b100_0100_0000_0000_0000 || code !== 0 || valid !== 0) begin
      failures++;
      $display("reset state wrong: ctrl=%b code=%b valid=%b", ctrl, code, valid);
    end
  endtask

  // STIMULUS
  initial begin
    int expected_code;

    // Reset state
    // Asserted after the first falling clk edge, so a two-state simulator also
    // sees the internal reset fall.
    #40 rst_n = 1'b0;
    #(PERIOD / 4) check_reset_state();
    #1000 check_reset_state();
    rst_n = 1'b1;
    @(negedge clk);
    #1 check_known("after reset");
    @(posedge clk);   // cycle 0 starts here

    for (int conversion = 0; conversion < CONVERSIONS; conversion++) begin
      case (conversion)
        0:       input_level = 0.25;
        1:       input_level = 1023.75;
        2:       input_level = 511.5;
        3:       input_level = 512.5;
        4, 5:    input_level = 700.3;
        default: input_level = $urandom_range(0, 1023) + 0.5;
      endcase
      undecided = conversion == CONVERSIONS - 1;
      expected_code = undecided ? 0 : $rtoi(input_level);

      for (int cycle = 0; cycle < 16; cycle++) begin
        #(PERIOD / 4);
        check_known("first half");
        check_phases(cycle, 1'b0, expected_code);
        #(PERIOD / 2);
        check_known("second half");
        check_phases(cycle, 1'b1, expected_code);
        if (cycle == 15 && code !== 10'(expected_code)) begin
          failures++;
          $display("conversion %0d: code %0d, expected %0d", conversion, code, expected_code);
        end
        @(posedge clk);
      end
    end

    $display("conversions = %0d", CONVERSIONS);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
