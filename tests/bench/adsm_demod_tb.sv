`timescale 1fs / 1fs

module adsm_demod_tb;

  // 32.768 MHz to the nearest femtosecond, as the reference decimator assumes
  localparam longint HalfPeriod = 15258789;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pwm = 1'b0;
  logic signed [15:0] code;
  logic valid;

  adsm_demod dut (.clk, .rst_n, .pwm, .code, .valid);

  always #(HalfPeriod) clk = ~clk;

  longint edge_index = -1;

  always @(posedge clk) edge_index++;

  // record: a header line "release_fs stop_fs initial_level", then "time_fs level" per edge
  string edge_path, code_path;
  int edge_file, code_file;
  longint release_at, stop_at, at;
  int level;

  // switching record of the dut for power analysis, when asked for
  string vcd_path;

  initial
    if ($value$plusargs("vcd=%s", vcd_path)) begin
      $dumpfile(vcd_path);
      $dumpvars(0, dut);
    end

  initial begin
    if (!$value$plusargs("edges=%s", edge_path) || !$value$plusargs("codes=%s", code_path)) begin
      $display("usage: vvp IMAGE +edges=FILE +codes=FILE [+vcd=FILE]");
      $finish(1);
    end
    edge_file = $fopen(edge_path, "r");
    code_file = $fopen(code_path, "w");
    if (edge_file == 0 || code_file == 0) begin
      $display("cannot open %s or %s", edge_path, code_path);
      $finish(1);
    end
    if ($fscanf(edge_file, "%d %d %d\n", release_at, stop_at, level) != 3) begin
      $display("no header in %s", edge_path);
      $finish(1);
    end
    pwm = level[0];

    fork
      begin
        #(release_at);
        rst_n = 1'b1;
      end
      while ($fscanf(edge_file, "%d %d\n", at, level) == 2) begin
        #(at - $time);
        pwm = level[0];
      end
      begin
        #(stop_at);
        $fclose(code_file);
        $display("edges = %0d", edge_index + 1);
        $finish;
      end
    join
  end

  // every valid code with its clk edge; an unknown valid is written too
  // Icarus 13 flagged known codes as unknown through $isunknown on the concatenation, so the xor reduction is used
  always @(negedge clk)
    if (valid !== 1'b0)
      if (^{valid, code} === 1'bx)
        $fdisplay(code_file, "%0d x", edge_index);
      else
        $fdisplay(code_file, "%0d %0d", edge_index, code);

endmodule
