module adsm_demod (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               pwm,
    output logic signed [15:0] code,
    output logic               valid
);

  localparam int Width = 38;
  localparam int Shift = 21;

  // reset release
  logic reset_meta, reset_sync_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta   <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta   <= 1'b1;
      reset_sync_n <= reset_meta;
    end

  // pwm synchroniser
  logic pwm_meta, pwm_sync;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      pwm_meta <= 1'b0;
      pwm_sync <= 1'b0;
    end else begin
      pwm_meta <= pwm;
      pwm_sync <= pwm_meta;
    end

  // integrators
  logic signed [Width-1:0] integrator1, integrator2, integrator3;

  // the sums wrap modulo 2^38, which the combs undo exactly
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + (pwm_sync ? Width'(1) : {Width{1'b1}});
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end

  // decimation
  logic [11:0] count;
  logic [3:0]  stage;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      count <= '0;
      stage <= '0;
    end else begin
      count <= count + 12'd1;
      stage <= {stage[2:0], &count};
    end

  // combs, one subtraction per clk to keep each path to a single adder
  logic signed [Width-1:0] delay1, delay2, delay3;
  logic signed [Width-1:0] comb1, comb2, difference;
  logic signed [Width-Shift-1:0] comb3;

  assign difference = comb2 - delay3;

  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      comb1  <= '0;
      comb2  <= '0;
      comb3  <= '0;
    end else begin
      if (stage[0]) begin
        comb1  <= integrator3 - delay1;
        delay1 <= integrator3;
      end
      if (stage[1]) begin
        comb2  <= comb1 - delay2;
        delay2 <= comb1;
      end
      if (stage[2]) begin
        comb3  <= difference[Width-1:Shift];
        delay3 <= comb2;
      end
    end

  // code saturated, because a constant +1 gives +2^36 and so +32768
  always_ff @(posedge clk or negedge reset_sync_n)
    if (!reset_sync_n) begin
      code  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= stage[3];
      if (stage[3])
        code <= comb3 > 17'sd32767 ? 16'sd32767 :
                comb3 < -17'sd32768 ? -16'sd32768 : comb3[15:0];
    end

endmodule
