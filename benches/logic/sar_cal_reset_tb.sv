// Counts sar_cal outputs left unknown after reset when every input starts unknown.
`timescale 1ns / 1ps

// Rise of en against the release of reset
typedef enum {EnableFromStart, EnableBefore, EnableWith, EnableAfter, EnableNever} enable_release_t;

module sar_cal_reset_tb;

  sar_cal_reset_run #(.ClockAfterRelease(1'b0), .EnableRelease(EnableFromStart)) clock_through_reset ();
  sar_cal_reset_run #(.ClockAfterRelease(1'b0), .EnableRelease(EnableBefore))    clock_through_reset_en_before ();
  sar_cal_reset_run #(.ClockAfterRelease(1'b0), .EnableRelease(EnableWith))      clock_through_reset_en_with ();
  sar_cal_reset_run #(.ClockAfterRelease(1'b0), .EnableRelease(EnableAfter))     clock_through_reset_en_after ();
  sar_cal_reset_run #(.ClockAfterRelease(1'b0), .EnableRelease(EnableNever))     clock_through_reset_en_low ();
  sar_cal_reset_run #(.ClockAfterRelease(1'b1), .EnableRelease(EnableFromStart)) clock_after_release ();
  sar_cal_reset_run #(.ClockAfterRelease(1'b1), .EnableRelease(EnableBefore))    clock_after_release_en_before ();
  sar_cal_reset_run #(.ClockAfterRelease(1'b1), .EnableRelease(EnableWith))      clock_after_release_en_with ();
  sar_cal_reset_run #(.ClockAfterRelease(1'b1), .EnableRelease(EnableAfter))     clock_after_release_en_after ();
  sar_cal_reset_run #(.ClockAfterRelease(1'b1), .EnableRelease(EnableNever))     clock_after_release_en_low ();

  int unknown_outputs;

  initial begin
    wait (clock_through_reset.finished && clock_through_reset_en_before.finished &&
          clock_through_reset_en_with.finished && clock_through_reset_en_after.finished &&
          clock_through_reset_en_low.finished && clock_after_release.finished &&
          clock_after_release_en_before.finished && clock_after_release_en_with.finished &&
          clock_after_release_en_after.finished && clock_after_release_en_low.finished);
    unknown_outputs = clock_through_reset.unknown_outputs + clock_through_reset_en_before.unknown_outputs +
                      clock_through_reset_en_with.unknown_outputs + clock_through_reset_en_after.unknown_outputs +
                      clock_through_reset_en_low.unknown_outputs + clock_after_release.unknown_outputs +
                      clock_after_release_en_before.unknown_outputs + clock_after_release_en_with.unknown_outputs +
                      clock_after_release_en_after.unknown_outputs + clock_after_release_en_low.unknown_outputs;
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("sar_cal_reset_tb end");
    $finish;
  end

endmodule

module sar_cal_reset_run #(
  parameter bit              ClockAfterRelease = 1'b0,
  parameter enable_release_t EnableRelease     = EnableFromStart
);

  localparam int Period    = 250;       // ns, 4 MHz
  localparam int Lsb       = 20;        // model current units per LSB
  localparam int Iref      = Lsb * 37 + 5;
  localparam int RunCycles = 64;        // past done

  logic        clk;
  logic        rst_n;
  logic        en;
  logic        comp;
  logic [5:0]  code;
  logic        half;
  logic        quarter;
  logic [5:0]  select;
  logic        swap;
  logic        isolate;
  logic        done;
  logic [16:0] outputs;
  logic        running  = 1'b0;
  logic        finished = 1'b0;

  int unknown_outputs = 0;
  int check_points    = 0;

  sar_cal dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .en      (en),
    .comp    (comp),
    .code    (code),
    .half    (half),
    .quarter (quarter),
    .select  (select),
    .swap    (swap),
    .isolate (isolate),
    .done    (done)
  );

  assign outputs = {code, half, quarter, select, swap, isolate, done};

  // REPLICA AND LATCH
  function automatic int replica_current();
    return Lsb * code + (half ? Lsb / 2 : 0) + (quarter ? Lsb / 4 : 0);
  endfunction

  always @(posedge clk) if (running) comp <= swap ? replica_current() < Iref : replica_current() > Iref;

  // CHECKS
  function automatic void count_unknown(string where);
    int unknown;
    unknown = 0;
    foreach (outputs[index]) if ($isunknown(outputs[index])) unknown++;
    check_points++;
    if (unknown > 0) $display("unknown: %m: %0d output bits at %s (outputs %b)", unknown, where, outputs);
    unknown_outputs += unknown;
  endfunction

  // CLOCK
  initial begin
    wait (running);
    forever #(Period / 2) clk = ~clk;
  end

  // SEQUENCE
  // Every input stays unknown for the first two microseconds. Reset is asserted
  // while the clock and latch are still unknown, and they become known after
  // it. en goes high from there, or low and high again before, with or after
  // the release of reset, or stays low. With ClockAfterRelease the clock stays
  // high until 2 us after the release.
  initial begin
    #2000;
    rst_n = 1'b0;
    #1 count_unknown("reset assertion");

    clk  = 1'b1;
    comp = 1'b0;
    en   = EnableRelease == EnableFromStart;
    #1 count_unknown("inputs known");

    if (ClockAfterRelease) begin
      #500;
      if (EnableRelease == EnableBefore) begin
        en = 1'b1;
        #1 count_unknown("en release, clock stopped");
      end
      #500;
      rst_n = 1'b1;
      if (EnableRelease == EnableWith) en = 1'b1;
      #1 count_unknown("reset release, clock stopped");
      #1000;
      if (EnableRelease == EnableAfter) begin
        en = 1'b1;
        #1 count_unknown("en release, clock stopped");
      end
      #1000 count_unknown("clock stopped after the release");
      running = 1'b1;
    end else begin
      running = 1'b1;
      for (int cycle = 1; cycle <= 2; cycle++) begin
        @(negedge clk);
        #200 count_unknown($sformatf("reset cycle %0d, low phase", cycle));
        @(posedge clk);
        #300 count_unknown($sformatf("reset cycle %0d, high phase", cycle));
        if (EnableRelease == EnableBefore && cycle == 1) begin
          en = 1'b1;
          #1 count_unknown("en release");
        end
      end
      rst_n = 1'b1;
      if (EnableRelease == EnableWith) en = 1'b1;
      #1 count_unknown("reset release");
    end

    for (int cycle = 1; cycle <= RunCycles; cycle++) begin
      @(negedge clk);
      #200 count_unknown($sformatf("cycle %0d, low phase", cycle));
      @(posedge clk);
      #300 count_unknown($sformatf("cycle %0d, high phase", cycle));
      if (EnableRelease == EnableAfter && cycle == 3) begin
        en = 1'b1;
        #1 count_unknown("en release");
      end
    end

    $display("%m: check points: %0d, final code %0d, half %b, quarter %b, done %b",
             check_points, code, half, quarter, done);
    finished = 1'b1;
  end

endmodule
