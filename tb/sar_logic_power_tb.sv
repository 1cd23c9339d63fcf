// Replays a converter run's clock, reset and comparator decision into the routed logic.

`timescale 1ns / 1ps

module sar_logic_power_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        comp = 1'b0;
  wire  [18:0] ctrl;
  wire  [9:0]  code;
  wire         valid;

  sar_logic dut (.clk, .rst_n, .comp, .ctrl, .code, .valid);

  string      events_file, sdf_file, vcd_file;
  real        dump_start, finish_at;
  int         events, count, lines;
  real        at;
  logic [2:0] levels;

  initial begin
    if (!$value$plusargs("events=%s", events_file) || !$value$plusargs("vcd=%s", vcd_file) ||
        !$value$plusargs("start=%f", dump_start) || !$value$plusargs("finish=%f", finish_at)) begin
      $display("error: give +events=FILE +vcd=FILE +start=NS +finish=NS");
      $finish;
    end
    if ($value$plusargs("sdf=%s", sdf_file)) $sdf_annotate(sdf_file, dut);
    events = $fopen(events_file, "r");
    if (events == 0) begin
      $display("error: cannot open %s", events_file);
      $finish;
    end

    fork
      // STIMULUS
      // Each line holds a time in ns and the levels {clk, rst_n, comp} from then on.
      begin
        lines = 0;
        while (!$feof(events)) begin
          count = $fscanf(events, "%f %b\n", at, levels);
          if (count != 2) begin
            $display("error: %s line %0d is not a time and three levels", events_file, lines + 1);
            $finish;
          end
          lines++;
          if (at > $realtime) #(at - $realtime);
          {clk, rst_n, comp} = levels;
        end
      end

      // ACTIVITY
      // Dumped from the start of the window to the end of the run, which the
      // reader cuts at the end of the window.
      begin
        #(dump_start);
        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        #(finish_at - dump_start);
        $dumpflush;
        $display("events = %0d", lines);
        $finish;
      end
    join
  end

  // CODES
  // Read 2 ns after valid rises, as the converter's post reads them.
  always @(posedge valid)
    #2 $display("valid %0.3f code %0d", $realtime, code);

endmodule
