// ----------------------------------------------------------------------------
// lna_seq_tb.sv
// Self-checking testbench of the wake-up sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Inputs change 1 ns after a rising edge, and the outputs are compared with
// the expected sequence at every falling edge.
module lna_seq_tb;

  localparam real CLOCK_NS       = 10.0;
  localparam real DRIVE_NS       = 1.0;
  localparam int  STARTUP_CYCLES = 5;
  localparam int  SETTLE_CYCLES  = 4;
  localparam int  SYNC_EDGES     = 2;
  localparam real BAND_DB        = 1.0;
  localparam int  TAIL_CYCLES    = 3;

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

  lna_seq   dut   (.clk, .rst_n, .en, .count, .bias_en, .charge, .ready);
  lna_model model (.bias_en, .rfin, .rfout, .gain_db);

  string name;
  int    cycle;
  int    failures;

  initial begin
    clk = 1'b0;
    forever #(CLOCK_NS / 2.0) clk = ~clk;
  end

  initial rfin = 0.0;

  always @(posedge clk) cycle++;

  // --------------------------------------------------------------------------
  // Expected sequence
  // --------------------------------------------------------------------------
  // Steps count the edges from the one that starts the wake-up (step 0):
  //
  //   bias_en  steps 0 on
  //   charge   steps STARTUP_CYCLES to STARTUP_CYCLES + count - 1
  //   ready    steps STARTUP_CYCLES + count + SETTLE_CYCLES on
  //
  // After rst_n rises the synchroniser holds reset for SYNC_EDGES more edges.
  int   released_edges;
  bit   running;
  int   step;
  int   latched;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      released_edges = 0;
      running        = 0;
    end else if (released_edges < SYNC_EDGES) begin
      released_edges++;
    end else if (en !== 1'b1) begin
      running = 0;
    end else if (!running) begin
      running = 1;
      step    = 0;
      latched = count;
    end else begin
      step++;
    end
  end

  function automatic logic expected_bias_en();
    return running;
  endfunction

  function automatic logic expected_charge();
    return running && step >= STARTUP_CYCLES && step < STARTUP_CYCLES + latched;
  endfunction

  function automatic logic expected_ready();
    return running && step >= STARTUP_CYCLES + latched + SETTLE_CYCLES;
  endfunction

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  task automatic compare(input string signal, input logic actual, input logic expected);
    if (actual !== expected) begin
      failures++;
      $display("FAIL %s cycle %0d: %s is %b, expected %b", name, cycle, signal, actual, expected);
    end
  endtask

  always @(negedge clk) begin
    compare("bias_en", bias_en, expected_bias_en());
    compare("charge",  charge,  expected_charge());
    compare("ready",   ready,   expected_ready());
  end

  always @(posedge ready) begin
    real error_db;
    error_db = gain_db - model.gain_final_db;
    if (error_db > BAND_DB || error_db < -BAND_DB) begin
      failures++;
      $display("FAIL %s cycle %0d: ready rose at %.2f dB gain, %.2f dB from final",
               name, cycle, gain_db, error_db);
    end
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  task automatic start(input string case_name);
    name  = case_name;
    cycle = 0;
  endtask

  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
    #(DRIVE_NS);
  endtask

  task automatic sleep(input int cycles);
    en = 1'b0;
    wait_cycles(cycles);
  endtask

  // Enable and stay awake a few cycles past ready
  task automatic wake(input int value);
    count = 4'(value);
    en    = 1'b1;
    wait_cycles(STARTUP_CYCLES + value + SETTLE_CYCLES + TAIL_CYCLES);
  endtask

  initial begin
    failures = 0;
    name     = "reset";
    rst_n    = 1'b0;
    en       = 1'b0;
    count    = 4'd0;
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(4);

    // Counts
    start("count_0");
    wake(0);
    sleep(3);

    start("count_6");
    wake(6);
    sleep(3);

    start("count_15");
    wake(15);
    sleep(3);

    // Enable falling early
    start("en_fall_in_startup");
    count = 4'd6;
    en    = 1'b1;
    wait_cycles(3);
    sleep(STARTUP_CYCLES + 6 + SETTLE_CYCLES);

    start("en_fall_in_charge");
    count = 4'd8;
    en    = 1'b1;
    wait_cycles(STARTUP_CYCLES + 3);
    sleep(8 + SETTLE_CYCLES);

    start("en_single_clock");
    count = 4'd4;
    en    = 1'b1;
    wait_cycles(1);
    sleep(STARTUP_CYCLES + 4 + SETTLE_CYCLES);

    // Second wake-up after ready
    start("second_wake");
    wake(3);
    sleep(2);
    wake(10);
    sleep(3);

    // rst_n falls between edges, so its effect before the next edge shows
    // that it clears the outputs asynchronously.
    start("reset_in_sequence");
    count = 4'd6;
    en    = 1'b1;
    wait_cycles(STARTUP_CYCLES + 2);
    #(1.0) rst_n = 1'b0;
    wait_cycles(3);
    rst_n = 1'b1;
    wait_cycles(SYNC_EDGES + STARTUP_CYCLES + 6 + SETTLE_CYCLES + TAIL_CYCLES);
    sleep(3);

    // Count changed while charge is high
    start("count_change_in_charge");
    count = 4'd9;
    en    = 1'b1;
    wait_cycles(STARTUP_CYCLES + 2);
    count = 4'd2;
    wait_cycles(3);
    count = 4'd15;
    wait_cycles(9 + SETTLE_CYCLES + TAIL_CYCLES);
    sleep(3);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
