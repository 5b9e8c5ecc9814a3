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
  assign vout = vref * 2.0
endmodule
