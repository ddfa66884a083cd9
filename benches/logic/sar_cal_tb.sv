// Self-checking bench of sar_cal around six behavioural replica copies and a latch.
`timescale 1ns / 1ps

module sar_cal_tb;

  localparam int  Period     = 250;     // ns, 4 MHz
  localparam int  Lsb        = 20;      // model current units per LSB
  localparam int  HoldCycles = 12;
  localparam int  Lead       = 2 + HoldCycles;
  localparam int  Searches   = 6;
  localparam int  Trials     = 6 * Searches;
  localparam int  Tail       = 4;       // falling edges checked after done
  localparam real Window     = 1.2;     // ns either side of a falling edge
  localparam int  Stall      = 200000;  // ns
  localparam int  Wake       = 2000;    // ns from en rising until the replica conducts
  localparam int  CycleLimit = 200000;

  typedef struct packed {
    logic [5:0] code;
    logic       half;
    logic       quarter;
    logic [5:0] select;
    logic       swap;
    logic       isolate;
    logic       done;
  } outputs_t;

  typedef enum {RunToEnd, ResetLow, ResetHigh, PulseHigh, EnableLow, EnableHigh, Pause} stop_t;

  localparam outputs_t ResetOutputs = '{code: 6'd32, half: 1'b1, quarter: 1'b0, select: 6'b000001,
                                        swap: 1'b0, isolate: 1'b0, done: 1'b0};

  logic       clk   = 1'b1;
  logic       rst_n = 1'b1;             // first assertion must be an edge
  logic       en    = 1'b1;             // likewise its first fall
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
  int  pause_edges[7] = '{Lead - 3, Lead, Lead + 7, Lead + 14, Lead + 21, Lead + 28, Lead + Trials - 1};
  realtime woke_at = -Wake;             // ns, last rise of en

  int want_codes[6];
  int want_quarters;
  int last_trial   = -1 - Lead;          // trial index at calibrate's last edge
  bit decided_dark = 1'b0;               // its decision read with en low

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
  // is referred to its first input, so exchanging the inputs reverses it. The
  // copies carry nothing in standby and for Wake after en rises, which is less
  // than the hold, so a trial decided early reads the replica below iref.
  always @(posedge en) woke_at = $realtime;

  function automatic int replica_current();
    int current = 0;
    if (!en || $realtime < woke_at + Wake) return 0;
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
  function automatic void average();
    int sum = 0;
    foreach (want_codes[copy]) sum += want_codes[copy];
    want_quarters = int'($floor(4.0 * (real'(sum) / Searches + 0.5) + 0.5));
  endfunction

  function automatic void predict();
    for (int copy = 0; copy < Searches; copy++)
      want_codes[copy] = search_result(iref - mismatch[copy] + (copy % 2 == 1 ? -offset : offset));
    average();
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

  // Outputs after the falling edge that follows a fall of en, which the search
  // still takes. A decision read with en low finds the replica dark, below
  // iref, so the bit under test stays set, in the result too when that edge
  // finishes the last search.
  function automatic outputs_t step_after(int trial_index, bit dark);
    outputs_t want;
    if (dark && trial_index == Trials - 1) begin
      want_codes[Searches - 1] |= 1;
      average();
    end
    want = expected(trial_index + 1);
    if (dark && trial_index >= 0 && trial_index < Trials - 1 && trial_index % 6 < 5)
      want.code[5 - trial_index % 6] = 1'b1;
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

  function automatic string nanoseconds(real value);
    string sign;
    sign = value > 0 ? "+" : "";
    return $sformatf("%s%0.1f ns", sign, value);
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
  // Releases reset at release_at and en at wake_at, or both at release_at when
  // wake_at is negative, and checks 1 ns after each clock edge until Tail
  // falling edges into the result. Only an input low on entry counts as
  // released. The first trial is due Lead falling edges after the first one
  // that can see reset's release, and Lead + 1 after en's, which passes one
  // more flop; the later of the two counts. A release within Window of a
  // falling edge may be seen there or at the next, which can put the first
  // trial one edge later. Window covers the first synchroniser flop's removal
  // time, near 1 ns in the slow library with 200 ps edges. Edges are numbered
  // so that the first trial is due at edge Lead. With step_due, en fell after
  // the last falling edge and the first one still moves the search. After
  // done the reference swings far outside the range every cycle, so the latch
  // toggles while nothing may move. A stop after the given edge asserts reset
  // and returns with it asserted, drops en and returns with it low, or stops
  // the clock high at the next rise.
  task automatic calibrate(realtime release_at, int stop_edge = -1, stop_t stop = RunToEnd,
                           realtime wake_at = -1, bit step_due = 1'b0);
    realtime  fell;
    realtime  enable_at;
    realtime  release_times[2];
    bit       unseen[2];
    int       lags[2]     = '{Lead, Lead + 1};
    int       fall_index  = -1;
    int       due;
    int       first_due   = 0;          // falling edge of the first trial, early and late
    int       last_due    = 0;
    int       edge_index  = -1 - Lead;
    int       trial_index = -1 - Lead;
    int       late        = 0;
    string    where;
    outputs_t want;
    outputs_t step;

    enable_at     = wake_at < 0 ? release_at : wake_at;
    release_times = '{release_at, enable_at};
    unseen        = '{!rst_n, !en};
    if (step_due) step = step_after(last_trial, decided_dark);
    predict();
    jump = 0;
    fork
      begin
        #(release_at - $realtime);
        rst_n = 1'b1;
      end
      begin
        #(enable_at - $realtime);
        en = 1'b1;
      end
    join_none

    forever begin
      @(negedge clk);
      fell = $realtime;
      #1;
      fall_index++;
      foreach (unseen[source]) begin
        if (unseen[source] && fell > release_times[source] - Window) begin
          unseen[source] = 1'b0;
          due            = fall_index + lags[source];
          if (due > first_due) first_due = due;
          if (fell < release_times[source] + Window) due++;
          if (due > last_due) last_due = due;
        end
      end

      if (unseen[0] || unseen[1]) begin
        want  = ResetOutputs;
        where = "falling edge before release";
      end else begin
        edge_index = fall_index - first_due + Lead;
        if (last_due > first_due && edge_index == Lead && seen === ResetOutputs) late = 1;
        trial_index = edge_index - Lead - late;
        want        = expected(trial_index);
        where       = stage(trial_index);
      end
      if (step_due && fall_index == 0) begin
        want  = step;
        where = {where, ", step before standby"};
      end
      check({where, ", low phase"}, want);
      if (edge_index == stop_edge && stop inside {ResetLow, EnableLow, Pause}) break;
      if (trial_index >= Trials) jump = trial_index % 2 == 0 ? -100 * Lsb : 200 * Lsb;

      @(posedge clk);
      #1;
      check({where, ", high phase"}, want);
      if (edge_index == stop_edge && stop != RunToEnd) break;
      if (trial_index == Trials + Tail - 1) break;
    end

    jump         = 0;
    last_trial   = trial_index;
    decided_dark = stop == EnableLow;
    if (edge_index != stop_edge) return;
    case (stop)
      PulseHigh: begin
        #100;
        rst_n = 1'b0;
        #1;
        check("short reset pulse", ResetOutputs);
        #9;
      end
      EnableLow, EnableHigh: begin
        en = 1'b0;
        #1;
        check({where, ", en fallen"}, want);
      end
      Pause: begin
        clock_on = 1'b0;
        @(posedge clk);
        #1;
        check({where, ", clock stopped"}, want);
      end
      default: hold_reset();
    endcase
  endtask

  // STANDBY
  // Checks that the outputs stay at want 1 ns after each edge of the given
  // number of clock cycles, with the reference swinging as after done.
  // Returns 1 ns after the last rise.
  task automatic watch(int edges, outputs_t want, string where);
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      @(negedge clk);
      #1;
      check($sformatf("%s, edge %0d, low phase", where, edge_index), want);
      jump = edge_index % 2 == 0 ? -100 * Lsb : 200 * Lsb;
      @(posedge clk);
      #1;
      check($sformatf("%s, edge %0d, high phase", where, edge_index), want);
    end
    jump = 0;
  endtask

  // A search finished by the step after en fell is kept through standby. en
  // returns at back_at, the result must hold for a calibration's length of
  // edges, and a reset then clears it for the next calibration.
  task automatic keep_result(outputs_t result, realtime back_at);
    fork
      begin
        #(back_at - $realtime);
        en = 1'b1;
      end
    join_none
    watch(Lead + Trials + Tail, result, "en back after done");
    hold_reset();
  endtask

  // CASES
  initial begin
    int       stop_edges;
    int       stop_edge;
    stop_t    stop;
    string    stop_name;
    outputs_t result;
    outputs_t paused;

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
    for (stop_edge = 0; stop_edge < stop_edges; stop_edge++) begin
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
    for (stop_edge = 0; stop_edge < stop_edges; stop_edge++) begin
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
        start_case($sformatf("release %s from a falling edge, %s", nanoseconds(release_offsets[index]),
                             conditions()));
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

    // en falls in the low or the high phase after each edge of the
    // synchroniser, the hold and the 36 trials. The search takes one more step
    // at the next falling edge and is dropped at the one after, unless that
    // step finished it. A new calibration runs once en is back, after a reset
    // when the result was kept.
    for (stop_edge = 0; stop_edge < Lead + Trials; stop_edge++) begin
      for (int phase = 0; phase < 2; phase++) begin
        stop      = phase == 0 ? EnableLow : EnableHigh;
        stop_name = phase == 0 ? "low" : "high";
        set_case(2 + (stop_edge * 19) % 60, 5 + 10 * phase, offsets[(stop_edge + phase) % 4], stop_edge);
        start_case($sformatf("en low in the %s phase after edge %0d, %s", stop_name, stop_edge, conditions()));
        hold_reset();
        calibrate($realtime, stop_edge, stop);
        result = step_after(last_trial, decided_dark);
        watch(1, result, "standby, last step");
        watch(3, result.done ? result : ResetOutputs, "standby");
        if (result.done) keep_result(result, $realtime + 60);
        set_case(2 + (stop_edge * 31 + 17) % 60, 15 - 10 * phase, offsets[(stop_edge + 2) % 4], stop_edge + 1);
        case_label = {case_label, ", then ", conditions()};
        calibrate(result.done ? $realtime : $realtime + 60);
        end_case();
      end
    end
    end_group("en low during a calibration");

    // en drops during the synchroniser or the hold, for 10 ns in a high phase
    // or across one or three falling edges, and the hold counts again from its
    // return, which is swept across a falling edge. After the last edge of the
    // hold, the step that en's fall lets through is the first trial.
    for (stop_edge = 0; stop_edge < Lead; stop_edge++) begin
      for (int variant = 0; variant < 3; variant++) begin
        set_case(5 + (stop_edge * 13 + 7 * variant) % 54, 5 + 10 * (variant % 2), offsets[(stop_edge + variant) % 4],
                 stop_edge + variant);
        start_case($sformatf("en low after edge %0d %s, %s", stop_edge,
                             variant == 0 ? "for 10 ns" : variant == 1 ? "across one edge" : "across three edges",
                             conditions()));
        hold_reset();
        calibrate($realtime, stop_edge, EnableHigh);
        if (variant == 0) begin
          #9;
          calibrate($realtime, -1, RunToEnd, -1, 1'b1);
        end else begin
          watch(1, step_after(last_trial, decided_dark), "standby in the hold, last step");
          if (variant == 2) watch(2, ResetOutputs, "standby in the hold");
          @(negedge clk);
          calibrate($realtime + Period + release_offsets[stop_edge % 9]);
        end
        end_case();
      end
    end
    end_group("en toggled during the hold");

    // en and reset released at the same instant, or one of them at a falling
    // edge and the other swept across it.
    foreach (release_offsets[index]) begin
      for (int variant = 0; variant < 3; variant++) begin
        set_case(4 + 6 * index + variant, 5 + 10 * (variant % 2), offsets[(index + variant) % 4], index + variant);
        start_case($sformatf("%s %s from a falling edge, %s",
                             variant == 0 ? "en and reset released" :
                             variant == 1 ? "reset released at the edge, en" : "en released at the edge, reset",
                             nanoseconds(release_offsets[index]), conditions()));
        en = 1'b0;
        hold_reset();
        @(negedge clk);
        case (variant)
          0:       calibrate($realtime + Period + release_offsets[index]);
          1:       calibrate($realtime + Period, -1, RunToEnd, $realtime + Period + release_offsets[index]);
          default: calibrate($realtime + Period + release_offsets[index], -1, RunToEnd, $realtime + Period);
        endcase
        end_case();
      end
    end
    end_group("en and reset released together");

    // A reset held across edges or pulsed between them while en is low, after
    // a search was dropped or after done. The reset is released in standby and
    // en returns several cycles later, swept across a falling edge.
    foreach (release_offsets[index]) begin
      for (int variant = 0; variant < 4; variant++) begin
        stop_edge = variant < 2 ? Lead + (index * 4 + variant * 17) % Trials : Lead + Trials + index % Tail;
        set_case(3 + (index * 7 + variant * 11) % 58, 15 - 10 * (variant % 2), offsets[(index + 3 * variant) % 4],
                 index + variant);
        start_case($sformatf("reset %s in standby from edge %0d, en back %s from a falling edge, %s",
                             variant % 2 == 0 ? "held" : "pulsed", stop_edge, nanoseconds(release_offsets[index]),
                             conditions()));
        hold_reset();
        calibrate($realtime, stop_edge, EnableHigh);
        result = step_after(last_trial, decided_dark);
        watch(1, result, "standby, last step");
        watch(1, result.done ? result : ResetOutputs, "standby");
        if (variant % 2 == 0) begin
          hold_reset();
          rst_n = 1'b1;
        end else begin
          #50;
          rst_n = 1'b0;
          #1;
          check("reset pulse in standby", ResetOutputs);
          #9;
          rst_n = 1'b1;
        end
        watch(4, ResetOutputs, "standby after the reset");
        set_case(3 + (index * 13 + variant * 5 + 29) % 58, 5 + 10 * (variant % 2), offsets[(index + variant) % 4],
                 index + 2);
        case_label = {case_label, ", then ", conditions()};
        @(negedge clk);
        calibrate($realtime + Period + release_offsets[index]);
        end_case();
      end
    end
    end_group("reset in standby");

    // en drops at one of the edges after done, with the clock running or
    // stopped high, and returns with its release swept across a falling edge
    // or while the clock is stopped. The result holds through a whole
    // calibration's length of edges after en is back.
    foreach (release_offsets[index]) begin
      for (int variant = 0; variant < 2; variant++) begin
        bit back_while_stopped;
        back_while_stopped = variant == 1 && index % 2 == 0;
        stop_edge = Lead + Trials + index % Tail;
        set_case(6 + 5 * index + 3 * variant, 5 + 10 * variant, offsets[(index + 2 * variant) % 4], index);
        start_case($sformatf("en low after done, clock %s, en back %s, %s", variant == 0 ? "running" : "stopped",
                             back_while_stopped ? "while the clock is stopped" :
                             {nanoseconds(release_offsets[index]), " from a falling edge"},
                             conditions()));
        hold_reset();
        if (variant == 0) begin
          calibrate($realtime, stop_edge, index % 2 == 0 ? EnableLow : EnableHigh);
          result = expected(Trials);
          watch(4, result, "standby after done");
        end else begin
          calibrate($realtime, stop_edge, Pause);
          result = expected(Trials);
          #1000;
          en = 1'b0;
          #1;
          check("en low after done, clock stopped", result);
          #3000;
          fork
            #2000 clock_on = 1'b1;
          join_none
          if (back_while_stopped) begin
            en = 1'b1;
            #1;
            check("en back after done, clock stopped", result);
          end else begin
            watch(3, result, "standby after done, clock running again");
          end
        end
        if (!back_while_stopped) begin
          @(negedge clk);
          fork
            #(Period + release_offsets[index]) en = 1'b1;
          join_none
        end
        watch(Lead + Trials + Tail, result, "en back after done");
        end_case();
      end
    end
    end_group("en low after done");

    // The clock stops high in the hold or in a search and en falls while it is
    // stopped. Either the clock starts again in standby and en returns
    // later, or en returns first and the clock starts 3 us after it. The
    // first falling edge after the stop still moves the search, on the
    // decision taken before it, and a search that it finishes is kept.
    foreach (pause_edges[position]) begin
      for (int variant = 0; variant < 2; variant++) begin
        stop_edge = pause_edges[position];
        set_case(7 + 8 * position + variant, 5 + 10 * variant, offsets[(position + variant) % 4], position);
        start_case($sformatf("en low with the clock stopped after edge %0d, %s, %s", stop_edge,
                             variant == 0 ? "clock first" : "en first", conditions()));
        hold_reset();
        calibrate($realtime, stop_edge, Pause);
        paused = seen;
        result = step_after(last_trial, decided_dark);
        #1000;
        en = 1'b0;
        #1;
        check("en low, clock stopped", paused);
        #2000;
        check("standby, clock stopped", paused);
        set_case(60 - 8 * position - variant, 15 - 10 * variant, offsets[(position + 3) % 4], position + 1);
        case_label = {case_label, ", then ", conditions()};
        if (variant == 0) begin
          fork
            #1000 clock_on = 1'b1;
          join_none
          watch(1, result, "clock running again, last step");
          watch(2, result.done ? result : ResetOutputs, "standby, clock running again");
          if (result.done) keep_result(result, $realtime + 60);
          calibrate(result.done ? $realtime : $realtime + 60);
        end else begin
          fork
            #4000 clock_on = 1'b1;
          join_none
          if (result.done) begin
            keep_result(result, $realtime + 1000);
            calibrate($realtime);
          end else begin
            calibrate($realtime + 1000, -1, RunToEnd, -1, 1'b1);
          end
        end
        end_case();
      end
    end
    end_group("en low with the clock stopped");

    $display("cases run: %0d, with mismatches: %0d", cases, missed);
    $display("failures = %0d", failures);
    $display("sar_cal_tb end");
    $finish;
  end

endmodule
