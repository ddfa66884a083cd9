// Bias DAC code from six successive-approximation searches, one per replica copy, averaged.
module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,        // standby when low, asynchronous to clk
  input  logic       comp,      // replica current above iref, with swap low
  output logic [5:0] code,
  output logic       half,
  output logic       quarter,
  output logic [5:0] select,    // one-hot replica copy
  output logic       swap,      // latch inputs exchanged
  output logic       isolate,   // DAC cut from the stack's gate feed
  output logic       done
);

  // Twelve falling edges, 3 us at 4 MHz, let the bias DAC restart from standby
  // and vb1 settle before the first trial.
  localparam int HoldCycles = 12;

  logic [1:0] release_sync;
  logic [1:0] enable_sync;
  logic       enable_ok;        // enable_sync[1] as of the last fall
  logic [3:0] hold;             // falling edges with both synchronisers released
  logic [5:0] trial;            // one-hot bit under test, zero before the first search
  logic [8:0] sum;              // resolved codes of the finished searches

  logic       awake;
  logic       abandon;
  logic       searching;
  logic       decision;
  logic [5:0] stepped;
  logic [8:0] total;
  logic [7:0] applied;          // final setting in quarter LSB

  // All registers switch on the falling edge. The code moves on the fall, the
  // DAC settles in the low phase and the latch fires on the rise; its decision
  // is read at the next fall.

  // RESET SYNCHRONISER
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) release_sync <= 2'b00;
    else        release_sync <= {release_sync[0], 1'b1};
  end

  // ENABLE SYNCHRONISER
  always_ff @(negedge clk or negedge en) begin
    if (!en) enable_sync <= 2'b00;
    else     enable_sync <= {enable_sync[0], 1'b1};
  end

  // The search registers read enable_ok rather than enable_sync[1], which en's
  // fall clears at any time, so that all of them see one value per fall. It
  // needs no reset, as release_sync holds them for two falls after a release.
  always_ff @(negedge clk) enable_ok <= enable_sync[1];

  assign awake = release_sync[1] && enable_ok;

  // HOLD AFTER RELEASE
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)                      hold <= 4'd0;
    else if (!awake)                 hold <= 4'd0;
    else if (hold != 4'(HoldCycles)) hold <= hold + 4'd1;
  end

  // STANDBY
  // The replica carries no current in standby, so a search still running is
  // dropped at the second fall after en falls, while one that finishes at the
  // first fall is kept.
  assign abandon   = !enable_ok && !done;
  assign searching = awake && hold == 4'(HoldCycles) && !done;

  // TRIAL BIT
  // The trial bit runs from bit 5 to bit 0 and wraps straight to bit 5 for the
  // next search. Zero marks that no search has started since reset or standby.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)         trial <= 6'd0;
    else if (abandon)   trial <= 6'd0;
    else if (searching) trial <= trial == 6'd0 ? 6'b100000 : {trial[0], trial[5:1]};
  end

  // DECISION AND AVERAGE
  // With the latch inputs exchanged, comp reads high when the replica is below
  // iref. The applied setting, in quarter LSB, is the mean of the six codes
  // plus half an LSB, rounded: (2 * total + 1) / 3 + 2. Six codes never put it
  // on a tie between two quarters.
  assign decision = comp ^ swap;
  assign stepped  = (decision ? (code & ~trial) : code) | (trial >> 1);
  assign total    = sum + {3'd0, stepped};
  assign applied  = 8'({total, 1'b1} / 10'd3) + 8'd2;

  // SEARCHES
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code    <= 6'd32;
      half    <= 1'b1;
      quarter <= 1'b0;
      select  <= 6'b000001;
      swap    <= 1'b0;
      isolate <= 1'b0;
      done    <= 1'b0;
      sum     <= 9'd0;
    end else if (abandon) begin
      code    <= 6'd32;
      half    <= 1'b1;
      quarter <= 1'b0;
      select  <= 6'b000001;
      swap    <= 1'b0;
      isolate <= 1'b0;
      sum     <= 9'd0;
    end else if (searching) begin
      if (trial == 6'd0) begin
        code    <= 6'd32;
        half    <= 1'b0;
        select  <= 6'b000001;
        swap    <= 1'b0;
        isolate <= 1'b1;
      end else if (!trial[0]) begin
        code <= stepped;
      end else if (!select[5]) begin
        code   <= 6'd32;
        select <= select << 1;
        swap   <= !swap;
        sum    <= total;
      end else begin
        code    <= applied[7:2];
        half    <= applied[1];
        quarter <= applied[0];
        select  <= 6'd0;
        isolate <= 1'b0;
        done    <= 1'b1;
      end
    end
  end

endmodule
