`timescale 1ns/1ps

// The logic's inputs stay unknown until vcore first reads high. The flops then take the
// start state and the pins' levels arrive after it, so a reset already held at power-up
// acts as it would on silicon, and none is made up when it is not held.
module tm_harness (
    input  logic tck,
    input  logic tdi,
    input  logic rst_n,
    input  logic por_n,
    input  logic vcore_up,
    input  logic start,
    output logic tm,
    output logic tm_b
);

  logic live = 1'b0;
  bit started = 0;

  polrail_tm logic_block (
    .tck(live ? tck : 1'bx),
    .tdi(live ? tdi : 1'bx),
    .rst_n(live ? rst_n : 1'bx),
    .por_n(live ? por_n : 1'bx),
    .tm(tm),
    .tm_b(tm_b)
  );

  task automatic power_up();
    started = 1;
    if (start === 1'b1) begin
      force logic_block.cnt = 5'd16;
      force logic_block.ok = 1'b1;
      force logic_block.tm = 1'b1;
    end else begin
      force logic_block.cnt = 5'd0;
      force logic_block.ok = 1'b0;
      force logic_block.tm = 1'b0;
    end
    #0.005;
    release logic_block.cnt;
    release logic_block.ok;
    release logic_block.tm;
    #0.005 live = 1'b1;
  endtask

  // a supply already up at the first step gives no edge
  initial #0.001 if (vcore_up === 1'b1 && !started) power_up();

  always @(posedge vcore_up) if (!started) power_up();

endmodule
