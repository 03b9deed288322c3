`timescale 1ps / 1ps

module adsm_demod_reset_tb;

  localparam realtime ClockPeriod = 30518ps;
  localparam realtime CarrierPeriod = 10270ns;
  localparam realtime TonePeriod = 1ms;

  real depth = 0.8;
  realtime reset_at = 1.6ms;
  realtime reset_length = 2us;
  realtime stop_at = 3.2ms;
  bit print_codes = 0;
  bit steady = 0;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic pwm = 1'b0;
  logic signed [15:0] code;
  logic valid;

  adsm_demod dut (.clk, .rst_n, .pwm, .code, .valid);

  always #(ClockPeriod / 2) clk = ~clk;

  // pwm, a sine of the given depth on the carrier
  initial begin
    real duty;
    forever begin
      duty = 0.5 + 0.5 * depth * (steady ? 1.0 : $sin(2.0 * 3.14159265358979 * $realtime / TonePeriod));
      pwm = 1'b1;
      #(duty * CarrierPeriod);
      pwm = 1'b0;
      #((1.0 - duty) * CarrierPeriod);
    end
  end

  // reset in mid-record, off the clk edges; no reset before it, so every register starts unknown
  initial begin
    real value;
    if ($value$plusargs("depth=%f", value)) depth = value;
    if ($value$plusargs("reset_us=%f", value)) reset_at = value * 1us;
    if ($value$plusargs("stop_us=%f", value)) stop_at = value * 1us;
    print_codes = $test$plusargs("codes");
    steady = $test$plusargs("steady");
    #(reset_at + 7ns);
    rst_n = 1'b0;
    #(reset_length);
    rst_n = 1'b1;
  end

  // unknown output bits after release
  int unknown_outputs = 0;
  bit released = 0;
  logic [16:0] outputs;

  assign outputs = {code, valid};

  always @(posedge rst_n) if ($realtime > reset_at) released = 1;

  always @(negedge clk) begin
    if (released)
      for (int bit_index = 0; bit_index < 17; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown_outputs++;
    if (print_codes && valid === 1'b1)
      $display("code %0t %0d", $realtime, code);
  end

  initial begin
    #(stop_at);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
