// Single-vector shell of sar_cal for ngspice's d_cosim.
module sar_cal_cosim (
  input  logic [2:0] pins_in,    // clk rst_n comp
  output logic [7:0] pins_out    // code[5:0] half done
);

  sar_cal core (
    .clk   (pins_in[2]),
    .rst_n (pins_in[1]),
    .comp  (pins_in[0]),
    .code  (pins_out[7:2]),
    .half  (pins_out[1]),
    .done  (pins_out[0])
  );

endmodule
