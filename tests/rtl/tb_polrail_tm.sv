`timescale 1ns/1ps

module tb_polrail_tm;

  localparam logic [15:0] KEY = 16'hB4E1;
  localparam real HALF = 50.0;

  logic tck, tdi, rst_n, por_n;
  logic tm, tm_b;

  int passed = 0;
  int failed = 0;
  bit armed = 0;
  int pair_bad = 0;
  int x_bad = 0;

  polrail_tm dut (.tck(tck), .tdi(tdi), .rst_n(rst_n), .por_n(por_n), .tm(tm), .tm_b(tm_b));

  // power-up with rst_n tied high: only the power-on reset clears the flops
  logic up_por_n;
  logic up_tm, up_tm_b;
  polrail_tm dut_up (.tck(1'b0), .tdi(1'b0), .rst_n(1'b1), .por_n(up_por_n), .tm(up_tm), .tm_b(up_tm_b));

  task automatic check(input bit cond, input string what);
    if (cond) passed++;
    else begin
      failed++;
      $display("FAIL %0t: %s (tm=%b tm_b=%b)", $realtime, what, tm, tm_b);
    end
  endtask

  // one tck period, tdi set while tck is low
  task automatic clk(input logic d);
    tdi = d;
    #(HALF) tck = 1'b1;
    #(HALF) tck = 1'b0;
  endtask

  task automatic shift(input logic [15:0] word, input int n);
    for (int i = n - 1; i >= 0; i--) clk(word[i]);
  endtask

  task automatic reset();
    tck = 1'b0;
    #(HALF) rst_n = 1'b0;
    #(HALF) check(tm === 1'b0 && tm_b === 1'b1, "reset clears tm");
    rst_n = 1'b1;
    #(HALF);
  endtask

  // outputs sampled every 1 ns, off the stimulus times
  initial begin
    #0.25;
    forever begin
      if (armed) begin
        if ($isunknown(tm) || $isunknown(tm_b)) x_bad++;
        if (tm === tm_b) pair_bad++;
      end
      #1;
    end
  end

  initial begin
    $timeformat(-9, 2, " ns", 0);
    tck = 1'b0;
    tdi = 1'b0;
    rst_n = 1'b1;
    por_n = 1'b1;
    up_por_n = 1'bx;
    #5 up_por_n = 1'b0;
    #5 rst_n = 1'b0;
    #10 armed = 1;
    check(!($isunknown(tm) || $isunknown(tm_b)), "no x in reset");
    check(up_tm === 1'b0 && up_tm_b === 1'b1, "power-on reset clears tm, rst_n high");
    up_por_n = 1'b1;
    #1 check(up_tm === 1'b0 && up_tm_b === 1'b1, "tm stays clear after power-on reset, rst_n high");
    rst_n = 1'b1;
    #(HALF);

    // right key enters, only after the 16th edge
    for (int i = 15; i >= 1; i--) begin
      clk(KEY[i]);
      check(tm === 1'b0, "no entry before 16th edge");
    end
    tdi = KEY[0];
    #(HALF) tck = 1'b1;
    #0.5 check(tm === 1'b1 && tm_b === 1'b0, "right key enters");
    #(HALF - 0.5) tck = 1'b0;
    for (int i = 0; i < 40; i++) clk(i[0] ^ i[2]);
    check(tm === 1'b1, "extra clocks keep entry");

    // wrong key in any one bit locks out
    for (int b = 0; b < 16; b++) begin
      reset();
      shift(KEY ^ (16'h1 << b), 16);
      check(tm === 1'b0, $sformatf("key bit %0d flipped stays out", b));
      shift(KEY, 16);
      check(tm === 1'b0, $sformatf("key after bit %0d miss stays out", b));
    end

    // 15 bits only
    reset();
    shift(KEY >> 1, 15);
    check(tm === 1'b0, "partial key stays out");
    #1000 check(tm === 1'b0, "partial key, clock stopped, stays out");

    // junk bit first, then the key: no sliding window
    reset();
    clk(1'b0);
    shift(KEY, 16);
    check(tm === 1'b0, "key after junk 0 stays out");
    reset();
    clk(1'b1);
    shift(KEY, 16);
    check(tm === 1'b0, "key after junk 1 stays out");

    // right key after a wrong one, no reset
    reset();
    shift(~KEY, 16);
    shift(KEY, 16);
    check(tm === 1'b0, "right key after wrong key stays out");
    shift(KEY, 16);
    check(tm === 1'b0, "third key still out");

    // right key after reset
    reset();
    shift(KEY, 16);
    check(tm === 1'b1 && tm_b === 1'b0, "right key after reset enters");

    // async reset, tck held low
    #200 rst_n = 1'b0;
    #0.01 check(tm === 1'b0 && tm_b === 1'b1, "async reset, tck low");
    #100 rst_n = 1'b1;
    #100 check(tm === 1'b0, "stays out after reset release");

    // async reset, tck held high
    shift(KEY, 16);
    check(tm === 1'b1, "re-entry");
    tck = 1'b1;
    #100 check(tm === 1'b1, "entry holds, tck high");
    rst_n = 1'b0;
    #0.01 check(tm === 1'b0 && tm_b === 1'b1, "async reset, tck high");
    #100 rst_n = 1'b1;
    #100 tck = 1'b0;
    #100 check(tm === 1'b0, "no edge counted on release");

    // reset released while tck high: the next rising edge is bit 15
    reset();
    tck = 1'b1;
    #100 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #(HALF) tck = 1'b0;
    shift(KEY, 16);
    check(tm === 1'b1, "entry after reset with tck high");

    // power-on reset alone, rst_n high throughout
    reset();
    shift(KEY, 16);
    check(tm === 1'b1, "entry before power-on reset");
    #100 por_n = 1'b0;
    #0.01 check(tm === 1'b0 && tm_b === 1'b1, "por_n clears tm, tck low");
    #100 por_n = 1'b1;
    #100 check(tm === 1'b0, "stays out after por_n release");
    shift(KEY, 16);
    check(tm === 1'b1, "key after por_n release enters");
    tck = 1'b1;
    #100 por_n = 1'b0;
    #0.01 check(tm === 1'b0 && tm_b === 1'b1, "por_n clears tm, tck high");
    #100 por_n = 1'b1;
    #100 tck = 1'b0;
    #100 check(tm === 1'b0, "no edge counted on por_n release");

    // key clocked while por_n is low is not taken
    por_n = 1'b0;
    shift(KEY, 16);
    check(tm === 1'b0, "key during power-on reset stays out");
    por_n = 1'b1;
    #(HALF);
    shift(KEY, 16);
    check(tm === 1'b1, "key after power-on reset enters");

    // a wrong key after power-on reset locks out as after rst_n
    por_n = 1'b0;
    #100 por_n = 1'b1;
    #(HALF);
    shift(~KEY, 16);
    shift(KEY, 16);
    check(tm === 1'b0, "right key after wrong key, power-on reset only, stays out");

    // both resets at once, released in either order
    rst_n = 1'b0;
    por_n = 1'b0;
    #100 rst_n = 1'b1;
    #100 check(tm === 1'b0, "held by por_n after rst_n release");
    shift(KEY, 16);
    check(tm === 1'b0, "key while por_n holds stays out");
    por_n = 1'b1;
    #(HALF);
    rst_n = 1'b0;
    por_n = 1'b0;
    #100 por_n = 1'b1;
    #100 shift(KEY, 16);
    check(tm === 1'b0, "key while rst_n holds stays out");
    rst_n = 1'b1;
    #(HALF);
    shift(KEY, 16);
    check(tm === 1'b1 && tm_b === 1'b0, "key after both released enters");

    check(pair_bad == 0, $sformatf("tm_b complement (%0d samples equal)", pair_bad));
    check(x_bad == 0, $sformatf("no x/z after reset (%0d samples)", x_bad));

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "polrail_tm unit test failed");
    $finish(0);
  end

endmodule
