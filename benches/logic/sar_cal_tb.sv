// Self-checking bench of sar_cal around a behavioural replica and latch.
`timescale 1ns / 1ps

module sar_cal_tb;

  localparam int Period     = 1000;     // ns, 1 MHz
  localparam int Lsb        = 20;       // model current units per LSB
  localparam int HoldCycles = 6;
  localparam int CycleLimit = 20000;

  logic       clk   = 1'b1;
  logic       rst_n = 1'b1;             // first assertion must be an edge
  logic       comp  = 1'b0;
  logic [5:0] code;
  logic       half;
  logic       done;

  int iref   = 0;                       // model units
  int offset = 0;                       // latch offset, model units
  int offsets[4] = '{-12, -3, 3, 12};   // -0.60, -0.15, 0.15, 0.60 LSB

  int    failures   = 0;
  int    cases      = 0;
  int    missed     = 0;
  int    case_misses;
  string case_label;
  string first_miss;

  sar_cal dut (
    .clk   (clk),
    .rst_n (rst_n),
    .comp  (comp),
    .code  (code),
    .half  (half),
    .done  (done)
  );

  // CLOCK AND CYCLE LIMIT
  int cycles = 0;

  always #(Period / 2) clk = ~clk;

  always @(posedge clk) begin
    cycles <= cycles + 1;
    if (cycles > CycleLimit) $fatal(1, "sar_cal_tb stopped at the cycle limit");
  end

  // REPLICA AND LATCH
  // The replica current rises by one LSB a code and the half cell adds half an LSB.
  // The latch decides at the rising edge and holds until the next one.
  function automatic int replica_current(logic [5:0] dac_code, logic half_on);
    return Lsb * int'(dac_code) + (half_on ? Lsb / 2 : 0);
  endfunction

  always @(posedge clk) comp <= replica_current(code, half) > iref + offset;

  // EXPECTED RESULTS
  // The final code is the highest whose current, half cell off, does not pass the threshold.
  function automatic int final_code(int threshold);
    int count = 0;
    for (int candidate = 1; candidate < 64; candidate++)
      if (Lsb * candidate <= threshold) count++;
    return count;
  endfunction

  // The code a falling edge after reset release should set: trials of bits 5 to 0, then the result.
  function automatic logic [5:0] trial_code(int result, int edge_count);
    int bit_index;
    if (edge_count > 6) return 6'(result);
    bit_index = 6 - edge_count;
    return 6'(((result >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index));
  endfunction

  // CHECKS
  function automatic string units(int value);
    string sign;
    sign = value > 0 ? "+" : "";
    return $sformatf("%s%0.2f", sign, real'(value) / Lsb);
  endfunction

  function automatic void miss(string where, string what, int got, int want);
    string line;
    line = $sformatf("%s: %s %0d, expected %0d", where, what, got, want);
    failures++;
    case_misses++;
    if (case_misses == 1) first_miss = line;
  endfunction

  function automatic void check(string where, logic [5:0] want_code, logic want_half, logic want_done);
    if (code !== want_code) miss(where, "code", int'(code), int'(want_code));
    if (half !== want_half) miss(where, "half", int'(half), int'(want_half));
    if (done !== want_done) miss(where, "done", int'(done), int'(want_done));
  endfunction

  function automatic void start_case(string label);
    case_label  = label;
    case_misses = 0;
    first_miss  = "";
    cases++;
  endfunction

  function automatic void end_case();
    if (case_misses == 0) return;
    missed++;
    $display("miss: %s: %0d mismatches, first at %s", case_label, case_misses, first_miss);
  endfunction

  // RESET
  // Asserts reset anywhere in the cycle and checks it at once and over the next
  // cycle. Returns 300 ns after a rising edge, ready for release.
  task automatic hold_reset();
    rst_n = 1'b0;
    #1;
    check("reset asserted", 6'd32, 1'b1, 1'b0);
    @(negedge clk);
    #200;
    check("reset, low phase", 6'd32, 1'b1, 1'b0);
    @(posedge clk);
    #300;
    check("reset, high phase", 6'd32, 1'b1, 1'b0);
  endtask

  // SEARCH
  // Releases reset and checks each half cycle of the six trials and of the hold
  // after done. In the hold the reference jumps between far below and far above
  // the range every cycle, so the latch toggles while the code must not move.
  // A stop edge from 1 to 6 + HoldCycles asserts reset after that falling edge
  // and leaves it asserted.
  task automatic search(int stop_edge, bit stop_high);
    int    result;
    int    case_iref;
    string where;

    case_iref = iref;
    result    = final_code(iref + offset);
    rst_n     = 1'b1;

    for (int edge_count = 1; edge_count <= 6 + HoldCycles; edge_count++) begin
      @(negedge clk);
      #200;
      if (edge_count == stop_edge && !stop_high) begin
        hold_reset();
        iref = case_iref;
        return;
      end
      where = $sformatf("falling edge %0d, low phase", edge_count);
      check(where, trial_code(result, edge_count), edge_count > 6, edge_count > 6);
      if (edge_count > 6) iref = (edge_count % 2 == 1) ? -100 * Lsb : 200 * Lsb;

      @(posedge clk);
      #300;
      if (edge_count == stop_edge && stop_high) begin
        hold_reset();
        iref = case_iref;
        return;
      end
      where = $sformatf("falling edge %0d, high phase", edge_count);
      check(where, trial_code(result, edge_count), edge_count > 6, edge_count > 6);
    end

    iref = case_iref;
  endtask

  // CASES
  initial begin
    string phase_name;

    // Every threshold. The reference sits a quarter LSB either side of the
    // middle of each step, and the offsets never bring the threshold to a code's
    // current, so every expected code is unambiguous.
    #300;
    foreach (offsets[index]) begin
      for (int step = -2; step <= 64; step++) begin
        for (int quarter = 5; quarter <= 15; quarter += 10) begin
          iref   = Lsb * step + quarter;
          offset = offsets[index];
          start_case($sformatf("iref %s LSB, offset %s LSB", units(iref), units(offset)));
          hold_reset();
          search(0, 1'b0);
          end_case();
        end
      end
    end

    // Reset in mid-search. The first search is cut short after the given falling
    // edge and a second search runs from that reset to another code.
    for (int stop_edge = 1; stop_edge <= 6 + HoldCycles; stop_edge++) begin
      for (int phase = 0; phase < 2; phase++) begin
        iref       = Lsb * ((stop_edge * 23) % 64) + 5;
        offset     = phase == 1 ? 12 : -3;
        phase_name = phase == 1 ? "high" : "low";
        start_case($sformatf("reset after falling edge %0d in the %s phase, iref %s LSB, offset %s LSB",
                             stop_edge, phase_name, units(iref), units(offset)));
        hold_reset();
        search(stop_edge, phase == 1);
        iref   = Lsb * ((stop_edge * 37 + 11) % 64) + 15;
        offset = phase == 1 ? -12 : 3;
        case_label = $sformatf("%s, then iref %s LSB, offset %s LSB", case_label, units(iref), units(offset));
        search(0, 1'b0);
        end_case();
      end
    end

    $display("cases run: %0d, with mismatches: %0d", cases, missed);
    $display("failures = %0d", failures);
    $display("sar_cal_tb end");
    $finish;
  end

endmodule
