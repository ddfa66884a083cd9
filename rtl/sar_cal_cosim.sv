// Single-vector shell of sar_cal for ngspice's d_cosim.
module sar_cal_cosim (
  input  logic [3:0]  pins_in,    // clk rst_n en comp
  output logic [16:0] pins_out    // code[5:0] half quarter select[5:0] swap isolate done
);

  logic [16:0] core_out;
  logic        reset_seen;
  logic        clock_seen;

  sar_cal core (
    .clk     (pins_in[3]),
    .rst_n   (pins_in[2]),
    .en      (pins_in[1]),
    .comp    (pins_in[0]),
    .code    (core_out[16:11]),
    .half    (core_out[10]),
    .quarter (core_out[9]),
    .select  (core_out[8:3]),
    .swap    (core_out[2]),
    .isolate (core_out[1]),
    .done    (core_out[0])
  );

  // PIN PRIMING
  // d_cosim in ngspice 45 compares the first change of each output with event
  // memory that it never initialised, and now and then drops that change. The
  // shell drives every pin high, then low from the first reset edge, and hands
  // the pins to the logic at the next rising clock edge, so each pin's memory
  // holds a real value before the logic drives it. Both flags start at zero.
  always_ff @(negedge pins_in[2]) reset_seen <= 1'b1;
  always_ff @(posedge pins_in[3]) if (reset_seen) clock_seen <= 1'b1;

  assign pins_out = clock_seen ? core_out : (reset_seen ? 17'h00000 : 17'h1ffff);

endmodule
