// Self-checking bench of sar_cal around six behavioural replica copies and a latch.
`timescale 1ns / 1ps

module sar_cal_tb;

  localparam int  Period     = 250;     // ns, 4 MHz
  localparam int  Lsb        = 20;      // model current units per LSB
  localparam int  HoldCycles = 4;
  localparam int  Lead       = 2 + HoldCycles;
  localparam int  Searches   = 6;
  localparam int  Trials     = 6 * Searches;
  localparam int  Tail       = 4;       // falling edges checked after done
  localparam real Window     = 1.2;     // ns either side of a falling edge
  localparam int  Stall      = 200000;  // ns
  localparam int  CycleLimit = 100000;

  typedef struct packed {
    logic [5:0] code;
    logic       half;
    logic       quarter;
    logic [5:0] select;
    logic       swap;
    logic       isolate;
    logic       done;
  } outputs_t;

  typedef enum {RunToEnd, ResetLow, ResetHigh, PulseHigh} stop_t;

  localparam outputs_t ResetOutputs = '{code: 6'd32, half: 1'b1, quarter: 1'b0, select: 6'b000001,
                                        swap: 1'b0, isolate: 1'b0, done: 1'b0};

  logic       clk   = 1'b1;
  logic       rst_n = 1'b1;             // first assertion must be an edge
  logic       comp  = 1'b0;
  logic [5:0] code;
  logic       half;
  logic       quarter;
  logic [5:0] select;
  logic       swap;
  logic       isolate;
  logic       done;
  outputs_t   seen;

  int  iref        = 0;                  // model units
  int  offset      = 0;                  // latch offset with swap low, model units
  int  jump        = 0;                  // added to iref after done
  int  offsets[4]  = '{-12, -3, 3, 12};  // -0.60, -0.15, 0.15, 0.60 LSB
  int  spread[6]   = '{-45, 24, -6, 31, 0, 16};  // copy mismatches, -2.25 to +1.55 LSB
  int  mismatch[6];                      // each copy's in the running case
  real release_offsets[9] = '{-2.0, -1.5, -0.5, -0.1, 0.0, 0.1, 0.5, 1.5, 2.0};  // ns

  int want_codes[6];
  int want_quarters;

  int    failures     = 0;
  int    cases        = 0;
  int    missed       = 0;
  int    group_cases  = 0;
  int    group_missed = 0;
  int    case_misses;
  string case_label;
  string first_miss;

  sar_cal dut (
    .clk     (clk),
    .rst_n   (rst_n),
    .comp    (comp),
    .code    (code),
    .half    (half),
    .quarter (quarter),
    .select  (select),
    .swap    (swap),
    .isolate (isolate),
    .done    (done)
  );

  assign seen = {code, half, quarter, select, swap, isolate, done};

  // CLOCK AND CYCLE LIMIT
  // Clearing clock_on in a low phase stops the clock high after the next rise.
  logic clock_on   = 1'b1;
  int   stall_low  = 0;                 // ns added to every low phase
  int   stall_high = 0;                 // ns added to every high phase
  int   cycles     = 0;

  always begin
    wait (clock_on);
    #(Period / 2 + stall_high);
    clk = 1'b0;
    #(Period / 2 + stall_low);
    clk = 1'b1;
  end

  always @(posedge clk) begin
    cycles <= cycles + 1;
    if (cycles > CycleLimit) $fatal(1, "sar_cal_tb stopped at the cycle limit");
  end

  // REPLICA COPIES AND LATCH
  // A copy's current rises by one LSB a code, the half and quarter cells add
  // their fractions, and each copy carries its own mismatch. The latch's offset
  // is referred to its first input, so exchanging the inputs reverses it.
  function automatic int replica_current();
    int current = 0;
    foreach (select[copy])
      if (select[copy])
        current += Lsb * int'(code) + (half ? Lsb / 2 : 0) + (quarter ? Lsb / 4 : 0) + mismatch[copy];
    return current;
  endfunction

  always @(posedge clk) begin
    if (swap) comp <= iref + jump - replica_current() > offset;
    else      comp <= replica_current() - iref - jump > offset;
  end

  // EXPECTED RESULTS
  // A search keeps the highest code whose current, with the fine cells off,
  // does not pass the threshold that the latch sees for that copy.
  function automatic int search_result(int threshold);
    int count = 0;
    for (int candidate = 1; candidate < 64; candidate++)
      if (Lsb * candidate <= threshold) count++;
    return count;
  endfunction

  // The applied setting is the mean code plus half an LSB, to the nearest quarter.
  function automatic void predict();
    int  sum = 0;
    real mean;
    for (int copy = 0; copy < Searches; copy++) begin
      want_codes[copy] = search_result(iref - mismatch[copy] + (copy % 2 == 1 ? -offset : offset));
      sum += want_codes[copy];
    end
    mean          = real'(sum) / Searches;
    want_quarters = int'($floor(4.0 * (mean + 0.5) + 0.5));
  endfunction

  // The code at a trial from 1 (bit 5) to 6 (bit 0) of a search that ends at result.
  function automatic logic [5:0] trial_code(int result, int trial);
    int bit_index;
    bit_index = 6 - trial;
    return 6'(((result >> (bit_index + 1)) << (bit_index + 1)) | (1 << bit_index));
  endfunction

  // Outputs after a falling edge, counted from the first trial (0); negative
  // indices are the reset outputs and from Trials on the result holds.
  function automatic outputs_t expected(int trial_index);
    outputs_t want;
    int       copy;
    want = ResetOutputs;
    if (trial_index < 0) return want;
    if (trial_index >= Trials) begin
      want.code    = 6'(want_quarters / 4);
      want.half    = 1'((want_quarters / 2) % 2);
      want.quarter = 1'(want_quarters % 2);
      want.select  = 6'd0;
      want.swap    = 1'b1;              // left from the sixth search
      want.isolate = 1'b0;
      want.done    = 1'b1;
      return want;
    end
    copy         = trial_index / 6;
    want.code    = trial_code(want_codes[copy], trial_index % 6 + 1);
    want.half    = 1'b0;
    want.select  = 6'(1 << copy);
    want.swap    = 1'(copy % 2);
    want.isolate = 1'b1;
    return want;
  endfunction

  function automatic string stage(int trial_index);
    if (trial_index < 0) return $sformatf("%0d edges before the first trial", -trial_index);
    if (trial_index >= Trials) return $sformatf("edge %0d of the result", trial_index - Trials + 1);
    return $sformatf("search %0d, trial %0d", trial_index / 6 + 1, trial_index % 6 + 1);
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

  function automatic void check(string where, outputs_t want);
    if (seen.code    !== want.code)    miss(where, "code",    int'(seen.code),    int'(want.code));
    if (seen.half    !== want.half)    miss(where, "half",    int'(seen.half),    int'(want.half));
    if (seen.quarter !== want.quarter) miss(where, "quarter", int'(seen.quarter), int'(want.quarter));
    if (seen.select  !== want.select)  miss(where, "select",  int'(seen.select),  int'(want.select));
    if (seen.swap    !== want.swap)    miss(where, "swap",    int'(seen.swap),    int'(want.swap));
    if (seen.isolate !== want.isolate) miss(where, "isolate", int'(seen.isolate), int'(want.isolate));
    if (seen.done    !== want.done)    miss(where, "done",    int'(seen.done),    int'(want.done));
  endfunction

  // The reference sits a quarter LSB either side of the middle of a step, and
  // neither the latch offsets nor the copies' mismatches bring a threshold onto
  // a code's current, so every expected code is unambiguous.
  function automatic void set_case(int step, int fraction, int latch_offset, int rotation);
    iref   = Lsb * step + fraction;
    offset = latch_offset;
    foreach (mismatch[copy]) mismatch[copy] = spread[(copy + rotation) % Searches];
  endfunction

  function automatic string conditions();
    return $sformatf("iref %s LSB, offset %s LSB, copies from %s LSB", units(iref), units(offset),
                     units(mismatch[0]));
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

  function automatic void end_group(string name);
    $display("%s: %0d cases, %0d with mismatches", name, cases - group_cases, missed - group_missed);
    group_cases  = cases;
    group_missed = missed;
  endfunction

  // RESET
  // Asserts reset anywhere in the cycle and checks it at once and over the next
  // cycle. Returns 300 ns after a rising edge, ready for release.
  task automatic hold_reset();
    rst_n = 1'b0;
    #1;
    check("reset asserted", ResetOutputs);
    @(negedge clk);
    #200;
    check("reset, low phase", ResetOutputs);
    @(posedge clk);
    #300;
    check("reset, high phase", ResetOutputs);
  endtask

  // CALIBRATION
  // Releases reset at release_at and checks 1 ns after each clock edge until
  // Tail falling edges into the result. Edge 0 is the first falling edge that
  // can see the release, and the first trial is due Lead edges later, or one
  // more when edge 0 lies within Window of the release. Window covers the first
  // synchroniser flop's removal time, near 1 ns in the slow library with 200 ps
  // edges. After done the reference swings far outside the range every cycle,
  // so the latch toggles while nothing may move. A stop asserts reset after the
  // given edge and returns with it asserted.
  task automatic calibrate(realtime release_at, int stop_edge = -1, stop_t stop = RunToEnd);
    realtime  fell;
    int       edge_index  = -1;
    int       trial_index = -1 - Lead;
    int       late        = 0;
    bit       uncertain   = 1'b0;
    string    where;
    outputs_t want;

    predict();
    jump = 0;
    fork
      begin
        #(release_at - $realtime);
        rst_n = 1'b1;
      end
    join_none

    forever begin
      @(negedge clk);
      fell = $realtime;
      #1;
      if (edge_index >= 0) begin
        edge_index++;
      end else if (fell > release_at - Window) begin
        edge_index = 0;
        uncertain  = fell < release_at + Window;
      end

      if (edge_index < 0) begin
        want  = ResetOutputs;
        where = "falling edge before release";
      end else begin
        if (uncertain && edge_index == Lead && seen === ResetOutputs) late = 1;
        trial_index = edge_index - Lead - late;
        want        = expected(trial_index);
        where       = stage(trial_index);
      end
      check({where, ", low phase"}, want);
      if (edge_index == stop_edge && stop == ResetLow) break;
      if (trial_index >= Trials) jump = trial_index % 2 == 0 ? -100 * Lsb : 200 * Lsb;

      @(posedge clk);
      #1;
      check({where, ", high phase"}, want);
      if (edge_index == stop_edge && stop != RunToEnd) break;
      if (trial_index == Trials + Tail - 1) break;
    end

    jump = 0;
    if (edge_index != stop_edge) return;
    if (stop == PulseHigh) begin
      #100;
      rst_n = 1'b0;
      #1;
      check("short reset pulse", ResetOutputs);
      #9;
    end else begin
      hold_reset();
    end
  endtask

  // CASES
  initial begin
    int    stop_edges;
    stop_t stop;
    string stop_name;

    // Every threshold from below code 0 to above code 63 for all six copies.
    #300;
    foreach (offsets[index]) begin
      for (int step = -4; step <= 66; step++) begin
        for (int fraction = 5; fraction <= 15; fraction += 10) begin
          set_case(step, fraction, offsets[index], index);
          start_case(conditions());
          hold_reset();
          calibrate($realtime);
          end_case();
        end
      end
    end
    end_group("threshold sweep");

    // Reset held from each falling edge, in the low or the high phase after it:
    // the synchroniser, the hold, every trial of the six searches and the
    // result. A second calibration then runs to another code.
    stop_edges = Lead + Trials + 2;
    for (int stop_edge = 0; stop_edge < stop_edges; stop_edge++) begin
      for (int phase = 0; phase < 2; phase++) begin
        stop      = phase == 0 ? ResetLow : ResetHigh;
        stop_name = phase == 0 ? "low" : "high";
        set_case((stop_edge * 23) % 64, 5, phase == 1 ? 12 : -3, stop_edge);
        start_case($sformatf("reset in the %s phase after edge %0d, %s", stop_name, stop_edge, conditions()));
        hold_reset();
        calibrate($realtime, stop_edge, stop);
        set_case((stop_edge * 37 + 11) % 64, 15, phase == 1 ? -12 : 3, stop_edge + 3);
        case_label = {case_label, ", then ", conditions()};
        calibrate($realtime);
        end_case();
      end
    end
    end_group("reset held across falling edges");

    // A 10 ns reset pulse in the high phase after each falling edge, which no
    // falling edge sees. A second calibration runs from its release.
    for (int stop_edge = 0; stop_edge < stop_edges; stop_edge++) begin
      set_case((stop_edge * 29 + 7) % 64, 15, 3, stop_edge);
      start_case($sformatf("short reset pulse after edge %0d, %s", stop_edge, conditions()));
      hold_reset();
      calibrate($realtime, stop_edge, PulseHigh);
      set_case((stop_edge * 41 + 5) % 64, 5, -12, stop_edge + 2);
      case_label = {case_label, ", then ", conditions()};
      calibrate($realtime);
      end_case();
    end
    end_group("short reset pulse");

    // The clock stops high, reset is released 3 us later and the clock starts
    // 3 us after the release. Reset is either held from before the stop or
    // asserted only while the clock is stopped, when no falling edge sees it.
    for (int variant = 0; variant < 4; variant++) begin
      set_case(17 + 9 * variant, 5 + 10 * (variant % 2), offsets[variant], variant);
      start_case($sformatf("release before the clock starts, reset %s, %s",
                           variant < 2 ? "held across edges" : "only while stopped", conditions()));
      hold_reset();
      if (variant >= 2) calibrate($realtime);
      @(negedge clk);
      clock_on = 1'b0;
      @(posedge clk);
      #1000;
      rst_n = 1'b0;
      #1;
      check("reset asserted, clock stopped", ResetOutputs);
      fork
        #5000 clock_on = 1'b1;
      join_none
      calibrate($realtime + 2000);
      end_case();
    end
    end_group("release before the clock starts");

    // Release swept across a falling edge.
    foreach (release_offsets[index]) begin
      for (int variant = 0; variant < 2; variant++) begin
        set_case(variant == 0 ? 9 + 5 * index : 54 - 3 * index, 15, offsets[(index + variant) % 4], index);
        start_case($sformatf("release %s%0.1f ns from a falling edge, %s", release_offsets[index] > 0 ? "+" : "",
                             release_offsets[index], conditions()));
        hold_reset();
        @(negedge clk);
        calibrate($realtime + Period + release_offsets[index]);
        end_case();
      end
    end
    end_group("release across a falling edge");

    // The clock stops for 200 us in every low phase, after the code moves, or
    // in every high phase, after the latch fires.
    for (int variant = 0; variant < 4; variant++) begin
      set_case(variant < 2 ? 21 + 19 * variant : 44 - 27 * (variant - 2), 5, offsets[3 - variant], variant + 1);
      start_case($sformatf("clock stopped in every %s phase, %s", variant % 2 == 0 ? "low" : "high", conditions()));
      hold_reset();
      if (variant % 2 == 0) stall_low = Stall;
      else                  stall_high = Stall;
      calibrate($realtime);
      stall_low  = 0;
      stall_high = 0;
      end_case();
    end
    end_group("stopped clock");

    $display("cases run: %0d, with mismatches: %0d", cases, missed);
    $display("failures = %0d", failures);
    $display("sar_cal_tb end");
    $finish;
  end

endmodule
