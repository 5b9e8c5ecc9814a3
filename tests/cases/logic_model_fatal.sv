`timescale 1ns/1ps

module polrail_model (
  input  real  vin, vss, vcore,
  output real  vout,
  input  real  vref, \force ,
  output real  sense,
  input  logic tm, tm_b,
  output logic por_n,
  input  real  iload
);
  assign vout = 2.0 * vref;
  assign sense = 0.0;
  assign por_n = 1'b1;
  initial #3000 $fatal(1, "model stopped");
endmodule
