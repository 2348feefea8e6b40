// ----------------------------------------------------------------------------
// lna_model_tb.sv
// Tone gain and wake-up time of the model
// ----------------------------------------------------------------------------

`timescale 1ns / 1fs

// The tone is sampled on a fixed grid of whole cycles, and each envelope
// window sums exactly two cycles, so the I/Q sums reject DC and harmonics.
module lna_model_tb;

  localparam real CARRIER_GHZ   = 2.45;
  localparam int  SAMPLES       = 24;
  localparam int  WINDOW_CYCLES = 2;
  localparam real TONE_DBM      = -40.0;
  localparam real SOURCE_OHM    = 50.0;
  localparam real CLOCK_NS      = 10.0;
  localparam real RESET_NS      = 20.0;
  localparam real ENABLE_NS     = 96.0;
  localparam real RECORD_NS     = 400.0;
  localparam real FINAL_NS      = 50.0;
  localparam real BAND_DB       = 1.0;
  localparam int  MAX_WINDOWS   = 2048;
  localparam real PI            = 3.14159265358979;

  logic       clk;
  logic       rst_n;
  logic       en;
  logic [3:0] count;
  logic       bias_en;
  logic       charge;
  logic       ready;
  real        rfin;
  real        rfout;
  real        gain_db;

  lna_seq   sequencer (.clk, .rst_n, .en, .count, .bias_en, .charge, .ready);
  lna_model dut       (.bias_en, .rfin, .rfout, .gain_db);

  // --------------------------------------------------------------------------
  // Clock and controls
  // --------------------------------------------------------------------------
  initial begin
    clk = 1'b0;
    forever #(CLOCK_NS / 2.0) clk = ~clk;
  end

  initial begin
    int value;
    if (!$value$plusargs("count=%d", value)) $fatal(1, "lna_model_tb: no +count=N");
    count = 4'(value);
    rst_n = 1'b0;
    en    = 1'b0;
    #(RESET_NS) rst_n = 1'b1;
    #(ENABLE_NS - RESET_NS) en = 1'b1;
  end

  // --------------------------------------------------------------------------
  // Tone and envelope
  // --------------------------------------------------------------------------
  real    centre   [MAX_WINDOWS];
  real    gain     [MAX_WINDOWS];
  int     windows;
  real    ready_at;

  always @(posedge ready) ready_at = $realtime;

  initial begin
    real amplitude;
    real step_ns;
    real phase;
    real in_i, in_q, out_i, out_q;
    int  per_window;

    amplitude  = $sqrt(2.0 * SOURCE_OHM * 1.0e-3 * 10.0 ** (TONE_DBM / 10.0));
    step_ns    = 1.0 / CARRIER_GHZ / SAMPLES;
    per_window = SAMPLES * WINDOW_CYCLES;
    windows    = 0;
    ready_at   = -1.0;
    rfin       = 0.0;

    while ($realtime < ENABLE_NS + RECORD_NS) begin
      in_i  = 0.0;
      in_q  = 0.0;
      out_i = 0.0;
      out_q = 0.0;
      for (int n = 0; n < per_window; n++) begin
        phase = 2.0 * PI * (n % SAMPLES) / SAMPLES;
        rfin  = amplitude * $sin(phase);
        #(step_ns / 2.0);
        in_i  += rfin * $cos(phase);
        in_q  += rfin * $sin(phase);
        out_i += rfout * $cos(phase);
        out_q += rfout * $sin(phase);
        #(step_ns / 2.0);
      end
      if (windows == MAX_WINDOWS) $fatal(1, "lna_model_tb: over %0d envelope windows", MAX_WINDOWS);
      centre[windows] = $realtime - 0.5 * per_window * step_ns;
      gain[windows]   = $sqrt(out_i * out_i + out_q * out_q) / $sqrt(in_i * in_i + in_q * in_q);
      windows++;
    end
    report();
    $finish;
  end

  // --------------------------------------------------------------------------
  // Figures
  // --------------------------------------------------------------------------
  task automatic report();
    real final_gain;
    real low, high;
    real wake_at;
    int  settled;
    int  n;

    final_gain = 0.0;
    settled    = 0;
    for (n = 0; n < windows; n++) begin
      if (centre[n] >= $realtime - FINAL_NS) begin
        final_gain += gain[n];
        settled++;
      end
    end
    if (settled == 0) $fatal(1, "lna_model_tb: no window in the final %0.1f ns", FINAL_NS);
    final_gain /= settled;
    if (final_gain <= 0.0) $fatal(1, "lna_model_tb: the model never woke");

    low     = final_gain * 10.0 ** (-BAND_DB / 20.0);
    high    = final_gain * 10.0 ** (BAND_DB / 20.0);
    wake_at = -1.0;
    for (n = windows - 1; n >= 0; n--) begin
      if (gain[n] < low || gain[n] > high) begin
        wake_at = centre[n] + 0.5 * WINDOW_CYCLES / CARRIER_GHZ;
        break;
      end
    end
    if (wake_at < ENABLE_NS) $fatal(1, "lna_model_tb: the envelope never left the band after en");
    if (ready_at < 0.0) $fatal(1, "lna_model_tb: ready never rose");

    $display("gain_2g45_db = %.6g", 20.0 * $log10(final_gain));
    $display("t_wake_ns = %.6g", wake_at - ENABLE_NS);
    $display("t_ready_ns = %.6g", ready_at - ENABLE_NS);
    $display("nf_2g45_db = %.6g", dut.nf_db);
    $display("iip3_dbm = %.6g", dut.iip3_dbm);
  endtask

endmodule
