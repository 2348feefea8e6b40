// ----------------------------------------------------------------------------
// lna_seq_reset_tb.sv
// Known outputs of the wake-up sequencer after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Every output is checked for X and Z at every falling edge from the first
// assertion of rst_n on, and once more just after each assertion. The phases
// drive only what the design must tolerate:
//   assert   rst_n low, en and each count bit X in turn, then all at once
//   release  rst_n rises with en or one count bit X, kept X through the two
//            synchroniser edges; en is driven low before the third edge,
//            because from then on an X on en rightly gives an X state
//   idle     en low, each count bit X in turn
//   running  a wake-up with count known at the starting edge, then each
//            count bit X in turn, since the count is latched once
//   abort    rst_n asserted inside a wake-up with en and count X
// rst_n itself is never X. An X on an asynchronous reset sends an RTL
// simulator's if down its else branch, so such a run shows known outputs
// whatever the design does.
module lna_seq_reset_tb;

  localparam real CLOCK_NS    = 10.0;
  localparam real DRIVE_NS    = 1.0;
  localparam int  SYNC_EDGES  = 2;
  localparam int  HOLD_CYCLES = 3;
  localparam int  WAKE_CYCLES = 30;

  logic       clk;
  logic       rst_n;
  logic       en;
  logic [3:0] count;
  logic       bias_en;
  logic       charge;
  logic       ready;

  lna_seq dut (.clk, .rst_n, .en, .count, .bias_en, .charge, .ready);

  string phase;
  int    cycle;
  bit    checking;
  int    unknown_outputs;
  int    seed;

  initial begin
    clk = 1'b0;
    forever #(CLOCK_NS / 2.0) clk = ~clk;
  end

  always @(posedge clk) cycle++;

  // --------------------------------------------------------------------------
  // Checks
  // --------------------------------------------------------------------------
  task automatic check(input string signal, input logic value);
    if ($isunknown(value)) begin
      unknown_outputs++;
      $display("UNKNOWN %s cycle %0d: %s is %b", phase, cycle, signal, value);
    end
  endtask

  task automatic check_all();
    if (checking) begin
      check("bias_en", bias_en);
      check("charge",  charge);
      check("ready",   ready);
    end
  endtask

  always @(negedge clk) check_all();

  always @(negedge rst_n) begin
    checking = 1;
    #(DRIVE_NS);
    check_all();
  end

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------
  task automatic wait_cycles(input int cycles);
    repeat (cycles) @(posedge clk);
    #(DRIVE_NS);
  endtask

  task automatic drive_known();
    en    = 1'($random(seed));
    count = 4'($random(seed));
  endtask

  // Input 0 is en, inputs 1 to 4 are count bits 0 to 3
  task automatic drive_unknown(input int input_index);
    if (input_index == 0) en = 1'bx;
    else                  count[input_index - 1] = 1'bx;
  endtask

  initial begin
    seed            = 1;
    unknown_outputs = 0;
    checking        = 0;
    phase           = "power_up";
    rst_n           = 1'bx;
    en              = 1'bx;
    count           = 4'bx;
    #(2.0 * DRIVE_NS);

    // Reset asserted
    phase = "assert";
    rst_n = 1'b0;
    for (int index = 0; index <= 4; index++) begin
      repeat (HOLD_CYCLES) begin
        drive_known();
        drive_unknown(index);
        wait_cycles(1);
      end
    end
    en    = 1'bx;
    count = 4'bx;
    wait_cycles(HOLD_CYCLES);

    // Reset released
    phase = "release";
    for (int index = 0; index <= 4; index++) begin
      rst_n = 1'b0;
      drive_known();
      drive_unknown(index);
      wait_cycles(HOLD_CYCLES);
      rst_n = 1'b1;
      wait_cycles(SYNC_EDGES);
      en = 1'b0;
      wait_cycles(HOLD_CYCLES);
    end

    // Idle
    phase = "idle";
    for (int index = 1; index <= 4; index++) begin
      count = 4'($random(seed));
      drive_unknown(index);
      wait_cycles(HOLD_CYCLES);
    end

    // Running
    phase = "running";
    count = 4'd15;
    en    = 1'b1;
    wait_cycles(1);
    for (int index = 1; index <= 4; index++) begin
      count = 4'($random(seed));
      drive_unknown(index);
      wait_cycles(HOLD_CYCLES);
    end
    count = 4'bx;
    wait_cycles(WAKE_CYCLES);
    en = 1'b0;
    wait_cycles(HOLD_CYCLES);

    // Reset inside a wake-up
    phase = "abort";
    count = 4'd6;
    en    = 1'b1;
    wait_cycles(8);
    en    = 1'bx;
    count = 4'bx;
    #(DRIVE_NS) rst_n = 1'b0;
    wait_cycles(HOLD_CYCLES);
    en    = 1'b0;
    rst_n = 1'b1;
    wait_cycles(SYNC_EDGES + HOLD_CYCLES);

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
