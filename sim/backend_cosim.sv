`timescale 1ns / 1ps

// Back end in ngspice's d_cosim, one input vector and one output vector.
//
// backend.log, one record per line, weights and sums in quarter counts:
//   nominal NAME W         nominal weight (NAME is w1_lo, w1_hi, w2_lo or w2_hi)
//   cal_conversions N      conversions averaged per forced level
//   forced_sum LEVEL SUM   sum of the forced codes at LEVEL (stage2_minus, stage2_zero,
//                          stage2_plus, then the same for stage 1)
//   weight NAME W          measured weight, after the sums of its stage
//   cal_busy_fall T_NS     time CAL_BUSY fell
//   sample N T_NS DOUT     valid code of sample N
// N counts rising clock edges from the first one after RST_N is released, and
// T_NS is the time of edge N. Times are taken here, after the input bridge.
//
// codes.log has the weighted sum that DOUT of sample N is taken from, in
// quarter counts, for every sample, calibration included:
//   code N T_NS SUM        T_NS is the time of edge N + LATENCY - 1, which
//                          registers the sum

module backend_cosim (
  input  wire [24:0] digital_in,
  output wire [23:0] digital_out
);

  localparam int TIMES = 16;

  wire        clk       = digital_in[24];
  wire        rst_pin_n = digital_in[23];
  wire        cal_start = digital_in[22];
  wire [2:0]  cal_avg   = digital_in[21:19];
  wire [8:1]  stage_hi, stage_lo;
  wire [3:1]  flash     = digital_in[2:0];

  for (genvar k = 1; k <= 8; k++) begin : g_bits
    assign stage_hi[k] = digital_in[20 - 2 * k];
    assign stage_lo[k] = digital_in[19 - 2 * k];
  end

  // ngspice starts every input at 0 before the first process runs, so the
  // asynchronous reset would see no edge. A short pulse at 0.1 ns gives it one.
  logic [1:0] power_on = 2'd0;
  logic       rst_n;

  initial begin
    #0.1 power_on = 2'd1;
    #0.1 power_on = 2'd2;
  end

  assign rst_n = (power_on == 2'd0) ? 1'b1 : (power_on == 2'd1) ? 1'b0 : rst_pin_n;

  logic [11:0] dout;
  logic        dout_valid, cal_busy;
  logic        s1_fen, s1_fup, s1_fdn, s2_fen, s2_fup, s2_fdn;
  logic [3:0]  dither;

  backend #(.SETTLE_CYCLES(2)) u_backend (.*);

  assign digital_out = {dout, dout_valid, cal_busy, s1_fen, s1_fup, s1_fdn,
                        s2_fen, s2_fup, s2_fdn, dither[0], dither[1], dither[2], dither[3]};

  // Log
  int  log_file;
  int  rises = 0;
  real rise_time [TIMES];

  initial begin
    log_file = $fopen("backend.log", "w");
    $fdisplay(log_file, "nominal w1_lo %0d", u_backend.W1_NOMINAL);
    $fdisplay(log_file, "nominal w1_hi %0d", u_backend.W1_NOMINAL);
    $fdisplay(log_file, "nominal w2_lo %0d", u_backend.W2_NOMINAL);
    $fdisplay(log_file, "nominal w2_hi %0d", u_backend.W2_NOMINAL);
    $fflush(log_file);
  end

  always @(posedge clk)
    if (!rst_pin_n) begin
      rises = 0;
    end else begin
      rise_time[rises % TIMES] = $realtime;
      rises++;
    end

  // Every conversion, for comparing runs that are still calibrating. The
  // edge count is kept here, because rises moves on the same edge.
  int code_file;
  int code_edges = 0;

  initial code_file = $fopen("codes.log", "w");

  always @(posedge clk)
    if (!rst_pin_n) begin
      code_edges = 0;
    end else begin
      if (code_edges >= u_backend.LATENCY - 1) begin
        $fdisplay(code_file, "code %0d %0.3f %0d", code_edges - u_backend.LATENCY + 1, $realtime, u_backend.code_next);
        $fflush(code_file);
      end
      code_edges++;
    end

  // Sums are final on the edge that loads the weights
  always @(posedge clk)
    if (u_backend.load_pending) begin
      int stage;
      stage = u_backend.load_stage1 ? 1 : 2;
      $fdisplay(log_file, "cal_conversions %0d", u_backend.conversions);
      $fdisplay(log_file, "forced_sum stage%0d_minus %0d", stage, u_backend.sum_minus);
      $fdisplay(log_file, "forced_sum stage%0d_zero %0d", stage, u_backend.sum_zero);
      $fdisplay(log_file, "forced_sum stage%0d_plus %0d", stage, u_backend.sum_plus);
      #1;
      $fdisplay(log_file, "weight w%0d_lo %0d", stage, stage == 1 ? u_backend.w1_lo : u_backend.w2_lo);
      $fdisplay(log_file, "weight w%0d_hi %0d", stage, stage == 1 ? u_backend.w1_hi : u_backend.w2_hi);
      $fflush(log_file);
    end

  // Wait for the stage-1 weights, which load on the same edge
  always @(negedge cal_busy)
    if (rst_n) begin
      real fall_time;
      fall_time = $realtime;
      #2;
      $fdisplay(log_file, "cal_busy_fall %0.3f", fall_time);
      $fflush(log_file);
    end

  // DOUT of sample N is registered at edge N + LATENCY
  always @(negedge clk)
    if (rst_pin_n && dout_valid && rises > u_backend.LATENCY) begin
      int sample;
      sample = rises - 1 - u_backend.LATENCY;
      $fdisplay(log_file, "sample %0d %0.3f %0d", sample, rise_time[sample % TIMES], dout);
      $fflush(log_file);
    end

endmodule
