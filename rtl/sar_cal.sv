// Successive-approximation search of the bias DAC code against the replica latch.
module sar_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp,   // replica current above iref
  output logic [5:0] code,
  output logic       half,
  output logic       done
);

  logic [5:0] trial;         // one-hot bit under test, zero when idle

  // The code moves on the falling edge, so the DAC settles in the low phase and
  // the latch fires on the rising edge; its decision is read at the next fall.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= 6'd32;
      half  <= 1'b1;
      done  <= 1'b0;
      trial <= 6'd0;
    end else if (!done) begin
      if (trial == 6'd0) begin
        code  <= 6'b100000;
        half  <= 1'b0;
        trial <= 6'b100000;
      end else begin
        code  <= (comp ? (code & ~trial) : code) | (trial >> 1);
        trial <= trial >> 1;
        if (trial[0]) begin
          half <= 1'b1;
          done <= 1'b1;
        end
      end
    end
  end

endmodule
