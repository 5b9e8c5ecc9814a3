`timescale 1ns/1ps

module tb_reset;

  localparam logic [15:0] KEY = 16'hB4E1;
  localparam int TRIALS = 200;

  // first reset before any clock: one copy for each pair of tck and tdi levels, a
  // group reset by rst_n with por_n high and a group reset by por_n with rst_n high
  localparam int COPIES = 9;
  localparam logic [2:0] LEVELS = 3'bx10;

  logic [COPIES-1:0] first_tck, first_tdi;
  logic [2*COPIES-1:0] first_tm, first_tm_b;
  logic first_rst_n, first_por_n;

  for (genvar c = 0; c < COPIES; c++) begin : copy
    polrail_tm by_rst_n (
      .tck(first_tck[c]), .tdi(first_tdi[c]), .rst_n(first_rst_n), .por_n(1'b1),
      .tm(first_tm[c]), .tm_b(first_tm_b[c])
    );
    polrail_tm by_por_n (
      .tck(first_tck[c]), .tdi(first_tdi[c]), .rst_n(1'b1), .por_n(first_por_n),
      .tm(first_tm[COPIES + c]), .tm_b(first_tm_b[COPIES + c])
    );
  end

  // random stimulus, then reset, on one copy with the model behind it
  logic tck, tdi, rst_n, por_n;
  logic tm, tm_b;

  real vin = 3.3;
  real vss = 0.0;
  real vcore = 1.2;
  real vref = 0.6;
  real vforce = 1.2;
  real iload = 1.0e-3;
  wire real vout, sense;

  polrail_tm logic_block (.tck(tck), .tdi(tdi), .rst_n(rst_n), .por_n(por_n), .tm(tm), .tm_b(tm_b));

  // force is a reserved word, so the model's port is the escaped identifier
  polrail_model regulator (
    .vin(vin), .vss(vss), .vcore(vcore), .vout(vout),
    .vref(vref), .\force (vforce), .sense(sense),
    .tm(tm), .tm_b(tm_b), .vsel(1'b0), .vsel_b(1'b1), .iload(iload)
  );

  int unknowns = 0;
  int not_clear = 0;
  int samples = 0;
  int entries = 0;

  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  // a real output is unknown when it is not a number or not finite
  function automatic bit finite(input real value);
    return value == value && value < 1.0e30 && value > -1.0e30;
  endfunction

  // a known output that is not at its reset level
  task automatic check_clear(input logic tm_now, input logic tm_b_now, input string what);
    if (known(tm_now) && tm_now !== 1'b0 || known(tm_b_now) && tm_b_now !== 1'b1) begin
      not_clear++;
      $display("NOT CLEAR %0t: tm %b tm_b %b %s", $realtime, tm_now, tm_b_now, what);
    end
  endtask

  task automatic sample(input string where);
    samples++;
    if (!known(tm)) begin
      unknowns++;
      $display("UNKNOWN %0t: tm %b %s", $realtime, tm, where);
    end
    if (!known(tm_b)) begin
      unknowns++;
      $display("UNKNOWN %0t: tm_b %b %s", $realtime, tm_b, where);
    end
    check_clear(tm, tm_b, where);
    if (!finite(vout)) begin
      unknowns++;
      $display("UNKNOWN %0t: vout %f %s", $realtime, vout, where);
    end
    if (!finite(sense)) begin
      unknowns++;
      $display("UNKNOWN %0t: sense %f %s", $realtime, sense, where);
    end
  endtask

  task automatic sample_copies(input string where);
    for (int c = 0; c < 2 * COPIES; c++) begin
      string what = $sformatf("copy %0d (tck %b, tdi %b, reset by %s) %s", c % COPIES,
                              first_tck[c % COPIES], first_tdi[c % COPIES],
                              c < COPIES ? "rst_n" : "por_n", where);
      samples++;
      if (!known(first_tm[c]) || !known(first_tm_b[c])) begin
        unknowns += !known(first_tm[c]) + !known(first_tm_b[c]);
        $display("UNKNOWN %0t: tm %b tm_b %b %s", $realtime, first_tm[c], first_tm_b[c], what);
      end
      check_clear(first_tm[c], first_tm_b[c], what);
    end
  endtask

  int seed = 32'h7e57;

  function automatic logic level();
    int pick = $random(seed) & 15;
    return pick == 0 ? 1'bx : pick == 1 ? 1'bz : pick[0];
  endfunction

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // before any clock, from power-on
    first_rst_n = 1'bx;
    first_por_n = 1'bx;
    first_tck = 'x;
    first_tdi = 'x;
    #1;
    for (int c = 0; c < COPIES; c++) begin
      first_tck[c] = LEVELS[c / 3];
      first_tdi[c] = LEVELS[c % 3];
    end
    #1 first_rst_n = 1'b0;
    first_por_n = 1'b0;
    #0.001 sample_copies("at reset");
    #10 sample_copies("in reset");
    first_rst_n = 1'b1;
    first_por_n = 1'b1;
    #10 sample_copies("after release, no clock");
  end

  initial begin
    int length;

    rst_n = 1'bx;
    por_n = 1'bx;
    tck = 1'bx;
    tdi = 1'bx;
    #2 rst_n = 1'b0;
    por_n = 1'b0;
    #0.001 sample("at the first reset");
    #100 rst_n = 1'b1;
    por_n = 1'b1;

    for (int trial = 0; trial < TRIALS; trial++) begin

      // random tck and tdi, a right key in one trial of four
      if (($random(seed) & 3) == 0) begin
        tck = 1'b0;
        for (int i = 15; i >= 0; i--) begin
          #2 tdi = KEY[i];
          #8 tck = 1'b1;
          #10 tck = 1'b0;
        end
        if (tm === 1'b1) entries++;
      end
      length = 1 + ($random(seed) & 31);
      for (int i = 0; i < length; i++) begin
        #(1 + ($random(seed) & 7)) tck = level();
        #(1 + ($random(seed) & 7)) tdi = level();
      end

      // assert rst_n, por_n or both, with tck and tdi at x, 0 or 1, then move them while held
      tck = LEVELS[trial % 3];
      tdi = LEVELS[(trial / 3) % 3];
      #10 rst_n = (trial / 27) % 3 == 1;
      por_n = (trial / 27) % 3 == 0;
      #0.001 sample("at reset");
      #10 sample("in reset");
      for (int i = 0; i < 4; i++) begin
        #5 tck = level();
        tdi = level();
        #5 sample("in reset, inputs moving");
      end

      // release before any clock
      tck = LEVELS[(trial / 9) % 3];
      tdi = LEVELS[trial % 3];
      #10 rst_n = 1'b1;
      por_n = 1'b1;
      #10 sample("after release, no clock");
    end

    // a run that never reached test mode has not tested the reset out of it
    if (entries == 0) $fatal(1, "no trial reached test mode before its reset");
    $display("%0d samples, %0d trials in test mode before reset", samples, entries);
    $display("reset_unknowns = %0d", unknowns);
    $display("reset_not_clear = %0d", not_clear);
    $finish;
  end

endmodule
