// Counts sar_cal outputs left unknown after reset when every input starts unknown.
`timescale 1ns / 1ps

module sar_cal_reset_tb;

  localparam int Period     = 1000;     // ns, 1 MHz
  localparam int Lsb        = 20;       // model current units per LSB
  localparam int Iref       = Lsb * 37 + 5;
  localparam int RunCycles  = 16;

  logic       clk;
  logic       rst_n;
  logic       comp;
  logic [5:0] code;
  logic       half;
  logic       done;
  logic       running;

  int unknown_outputs = 0;
  int check_points    = 0;

  sar_cal dut (
    .clk   (clk),
    .rst_n (rst_n),
    .comp  (comp),
    .code  (code),
    .half  (half),
    .done  (done)
  );

  // REPLICA AND LATCH
  always @(posedge clk) if (running) comp <= Lsb * code + (half ? Lsb / 2 : 0) > Iref;

  // CHECKS
  function automatic void count_unknown(string where);
    int unknown;
    unknown = 0;
    foreach (code[index]) if ($isunknown(code[index])) unknown++;
    if ($isunknown(half)) unknown++;
    if ($isunknown(done)) unknown++;
    check_points++;
    if (unknown > 0) $display("unknown: %0d output bits at %s (code %b, half %b, done %b)", unknown, where, code, half, done);
    unknown_outputs += unknown;
  endfunction

  // CLOCK
  initial begin
    wait (running);
    forever #(Period / 2) clk = ~clk;
  end

  // SEQUENCE
  // Every input stays unknown for the first two microseconds. Reset is asserted
  // while the clock and latch are still unknown, and they start after it.
  initial begin
    running = 1'b0;
    #2000;
    rst_n = 1'b0;
    #1 count_unknown("reset assertion");

    running = 1'b1;
    clk     = 1'b1;
    comp    = 1'b0;
    #1 count_unknown("inputs known");

    for (int cycle = 1; cycle <= 2; cycle++) begin
      @(negedge clk);
      #200 count_unknown($sformatf("reset cycle %0d, low phase", cycle));
      @(posedge clk);
      #300 count_unknown($sformatf("reset cycle %0d, high phase", cycle));
    end

    rst_n = 1'b1;
    #1 count_unknown("reset release");

    for (int cycle = 1; cycle <= RunCycles; cycle++) begin
      @(negedge clk);
      #200 count_unknown($sformatf("cycle %0d, low phase", cycle));
      @(posedge clk);
      #300 count_unknown($sformatf("cycle %0d, high phase", cycle));
    end

    $display("check points: %0d, final code %0d, done %b", check_points, code, done);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("sar_cal_reset_tb end");
    $finish;
  end

endmodule
