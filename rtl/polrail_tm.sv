`timescale 1ns/1ps

module polrail_tm (
    input  logic tck,
    input  logic tdi,
    input  logic rst_n,
    input  logic por_n,
    output logic tm,
    output logic tm_b
);

  localparam logic [15:0] KEY = 16'hB4E1;

  // bit count, stops at 16
  logic [4:0] cnt;
  // all bits so far match
  logic       ok;

  // msb first: bit 15 - cnt
  logic bit_ok;
  assign bit_ok = (tdi == KEY[~cnt[3:0]]);

  // the regulator's power-on reset or the tester's
  logic reset_n;
  assign reset_n = rst_n & por_n;

  always_ff @(posedge tck or negedge reset_n) begin
    if (!reset_n) begin
      cnt <= 5'd0;
      ok  <= 1'b1;
      tm  <= 1'b0;
    end else if (!cnt[4]) begin
      cnt <= cnt + 5'd1;
      ok  <= ok & bit_ok;
      tm  <= ok & bit_ok & (cnt[3:0] == 4'd15);
    end
  end

  // from the same flop
  assign tm_b = ~tm;

endmodule
