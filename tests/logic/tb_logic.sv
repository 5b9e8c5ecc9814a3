`timescale 1ns/1ps

module tb_logic;

  localparam logic [15:0] KEY = 16'hB4E1;
  localparam real HALF = 50.0;
  localparam real VOUT_LOW = 1.176;
  localparam real VOUT_HIGH = 1.32;
  localparam real VREF = 0.6;
  localparam real VFORCE = 1.20;

  // the read predicts vout as 2 (vref + read), so 1 mV here is 2 mV at vout
  localparam real READ_TOLERANCE = 1.0e-3;
  localparam real LEVEL_TOLERANCE = 1.0e-3;
  localparam real SENSE_TOLERANCE = 0.1e-3;

  logic tck, tdi, rst_n;
  logic tm, tm_b;
  wire por_n;

  real vin = 3.3;
  real vss = 0.0;
  real vcore = 1.2;
  real vref = VREF;
  real vforce = VFORCE;
  real iload = 1.0e-3;
  wire real vout, sense;

  polrail_tm logic_block (.tck(tck), .tdi(tdi), .rst_n(rst_n), .por_n(por_n), .tm(tm), .tm_b(tm_b));

  // force is a reserved word, so the model's port is the escaped identifier
  polrail_model regulator (
    .vin(vin), .vss(vss), .vcore(vcore), .vout(vout),
    .vref(vref), .\force (vforce), .sense(sense),
    .tm(tm), .tm_b(tm_b), .vsel(1'b0), .vsel_b(1'b1), .por_n(por_n), .iload(iload)
  );

  int failures = 0;
  int checks = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %0t: %s (tm %b, tm_b %b, vout %.4f V, sense %.4f V)",
               $realtime, what, tm, tm_b, vout, sense);
    end
  endtask

  // key rule: tm rises when the first 16 bits after reset equal the key
  int rule_count;
  logic [15:0] rule_bits;
  logic rule_tm;

  always @(posedge tck or negedge rst_n or negedge por_n)
    if (!rst_n || !por_n) begin
      rule_count = 0;
      rule_bits = '0;
      rule_tm = 1'b0;
    end else if (rule_count < 16) begin
      rule_bits = {rule_bits[14:0], tdi};
      rule_count++;
      rule_tm = (rule_count == 16) && (rule_bits == KEY);
    end

  // monitor, 1 ns grid, half a step off the stimulus
  bit armed = 0;
  int rule_misses = 0;
  int pair_misses = 0;
  int unknown_samples = 0;
  real vout_min = 1.0e9;
  real vout_max = -1.0e9;

  initial begin
    #0.5;
    forever begin
      if (armed) begin
        if (tm !== 1'b0 && tm !== 1'b1) unknown_samples++;
        if (tm_b !== 1'b0 && tm_b !== 1'b1) unknown_samples++;
        if (tm_b !== ~tm) pair_misses++;
        if (tm !== rule_tm) rule_misses++;
        if (vout < vout_min) vout_min = vout;
        if (vout > vout_max) vout_max = vout;
      end
      #1;
    end
  end

  task automatic start_window();
    rule_misses = 0;
    pair_misses = 0;
    unknown_samples = 0;
    vout_min = 1.0e9;
    vout_max = -1.0e9;
  endtask

  task automatic close_window(input string name);
    $display("%s: vout %.4f to %.4f V", name, vout_min, vout_max);
    check(rule_misses == 0, $sformatf("%s: tm against the key rule, %0d samples differ", name, rule_misses));
    check(pair_misses == 0, $sformatf("%s: tm_b against tm, %0d samples equal", name, pair_misses));
    check(unknown_samples == 0, $sformatf("%s: %0d unknown samples", name, unknown_samples));
    check(vout_min >= VOUT_LOW && vout_max <= VOUT_HIGH,
          $sformatf("%s: vout from %.4f to %.4f V", name, vout_min, vout_max));
  endtask

  // one tck period: tdi changes 5 ns after the falling edge
  task automatic clock(input logic bit_value);
    #5 tdi = bit_value;
    #(HALF - 5) tck = 1'b1;
    #(HALF) tck = 1'b0;
  endtask

  task automatic shift(input logic [15:0] word, input int count);
    for (int i = count - 1; i >= 0; i--) clock(word[i]);
  endtask

  task automatic reset();
    tck = 1'b0;
    tdi = 1'b0;
    #(HALF) rst_n = 1'b0;
    #(HALF) check(tm === 1'b0 && tm_b === 1'b1, "reset clears tm");
    rst_n = 1'b1;
    #(HALF);
  endtask

  task automatic idle(input int periods);
    repeat (periods) #(2 * HALF);
  endtask

  // settled: vout and sense each within 20 uV over five reads 100 ns apart, at most 400 us
  task automatic settle(input string what, output real level);
    real vout_history[5], sense_history[5];
    real vout_low, vout_high, sense_low, sense_high;
    bit done = 0;
    for (int i = 0; i < 4000 && !done; i++) begin
      #100;
      for (int k = 4; k > 0; k--) begin
        vout_history[k] = vout_history[k - 1];
        sense_history[k] = sense_history[k - 1];
      end
      vout_history[0] = vout;
      sense_history[0] = sense;
      vout_low = vout;
      vout_high = vout;
      sense_low = sense;
      sense_high = sense;
      for (int k = 1; k < 5; k++) begin
        vout_low = vout_history[k] < vout_low ? vout_history[k] : vout_low;
        vout_high = vout_history[k] > vout_high ? vout_history[k] : vout_high;
        sense_low = sense_history[k] < sense_low ? sense_history[k] : sense_low;
        sense_high = sense_history[k] > sense_high ? sense_history[k] : sense_high;
      end
      done = i >= 4 && vout_high - vout_low < 20.0e-6 && sense_high - sense_low < 20.0e-6;
    end
    level = vout;
    check(done, $sformatf("%s: vout and sense settle", what));
  endtask

  // right key, read and exit
  real vout_normal;

  task automatic right_key_and_read(input string name, input bit tck_high_on_exit, output real read);
    real level, implied, sense_held;

    reset();
    start_window();
    for (int i = 15; i >= 1; i--) begin
      clock(KEY[i]);
      check(tm === 1'b0, $sformatf("%s: out after %0d clocks", name, 16 - i));
    end
    #5 tdi = KEY[0];
    #(HALF - 5) tck = 1'b1;
    #0.5 check(tm === 1'b1 && tm_b === 1'b0, $sformatf("%s: in at the 16th clock", name));
    #(HALF - 0.5) tck = 1'b0;

    // offset read
    settle({name, " in test mode"}, level);
    read = sense - vforce;
    implied = vout_normal / 2.0 - vref;
    check(sense - vout < SENSE_TOLERANCE && vout - sense < SENSE_TOLERANCE,
          $sformatf("%s: sense %.5f V follows vout %.5f V", name, sense, vout));
    check(read - implied < READ_TOLERANCE && implied - read < READ_TOLERANCE,
          $sformatf("%s: read %.3f mV, offset from the normal output %.3f mV",
                    name, read * 1.0e3, implied * 1.0e3));

    // clocks and a tck pulse in test mode change nothing
    for (int i = 0; i < 20; i++) clock(i[0] ^ i[3]);
    #20 tck = 1'b1;
    #2 tck = 1'b0;
    #5 check(tm === 1'b1, $sformatf("%s: stays in after more clocks", name));

    // exit by reset, tck held
    tck = tck_high_on_exit;
    #(HALF) rst_n = 1'b0;
    #0.001 check(tm === 1'b0 && tm_b === 1'b1, $sformatf("%s: tm falls at once", name));
    #(HALF) sense_held = sense;
    #(HALF) rst_n = 1'b1;
    settle({name, " after exit"}, level);
    check(level - vout_normal < LEVEL_TOLERANCE && vout_normal - level < LEVEL_TOLERANCE,
          $sformatf("%s: vout %.5f V back at %.5f V", name, level, vout_normal));
    close_window(name);

    // force released and vref 10 mV up: vout must follow vref alone, and sense neither
    vforce = 0.0;
    vref = VREF + 0.01;
    settle({name, " with vref moved"}, level);
    check(level - vout_normal - 0.02 < LEVEL_TOLERANCE && vout_normal + 0.02 - level < LEVEL_TOLERANCE,
          $sformatf("%s: vout %.5f V with force released and vref up 10 mV", name, level));
    check(sense == sense_held,
          $sformatf("%s: sense %.5f V not driven, was %.5f V", name, sense, sense_held));
    vforce = VFORCE;
    vref = VREF;
    settle({name, " with vref back"}, level);
    tck = 1'b0;
  endtask

  task automatic expect_out(input string name);
    check(tm === 1'b0 && tm_b === 1'b1, {name, ": stays out"});
  endtask

  int seed = 32'h0b4e1;

  initial begin
    logic [15:0] word;
    real read_typical, read, offset_typical;

    $timeformat(-9, 3, " ns", 0);

    // power-up in reset
    tck = 1'b0;
    tdi = 1'b0;
    rst_n = 1'b1;
    #1 rst_n = 1'b0;
    #1 armed = 1;
    settle("power-up", vout_normal);
    check(vout_normal >= VOUT_LOW && vout_normal <= VOUT_HIGH,
          $sformatf("normal output %.5f V", vout_normal));
    rst_n = 1'b1;

    // right key, both exits
    right_key_and_read("read, exit with tck high", 1'b1, read_typical);
    right_key_and_read("read, exit with tck low", 1'b0, read);

    // one more read with the model's vos (the offset that a screen sets) raised by 3 mV
    offset_typical = regulator.vos;
    regulator.vos = offset_typical + 3.0e-3;
    settle("normal mode, 3 mV offset", vout_normal);
    right_key_and_read("read, 3 mV offset", 1'b1, read);
    $display("reads: %.4f mV typical, %.4f mV with vos up 3 mV", read_typical * 1.0e3, read * 1.0e3);
    check(read - read_typical > 2.7e-3 && read - read_typical < 3.3e-3
          || read_typical - read > 2.7e-3 && read_typical - read < 3.3e-3,
          $sformatf("vos up 3 mV moves the read by %.4f mV", (read - read_typical) * 1.0e3));
    regulator.vos = offset_typical;
    settle("normal mode, typical offset", vout_normal);

    // wrong keys, then the right one without reset
    reset();
    start_window();
    for (int b = 0; b < 16; b++) begin
      reset();
      shift(KEY ^ (16'h1 << b), 16);
      expect_out($sformatf("key with bit %0d flipped", b));
      shift(KEY, 16);
      expect_out($sformatf("right key after bit %0d flipped", b));
    end
    for (int n = 0; n < 8; n++) begin
      word = $random(seed);
      if (word == KEY) word = ~word;
      reset();
      shift(word, 16);
      expect_out($sformatf("key %h", word));
    end
    reset();
    shift(16'h0000, 16);
    shift(KEY, 16);
    expect_out("right key after 0000");
    reset();
    shift(16'hFFFF, 16);
    shift(KEY, 16);
    expect_out("right key after ffff");
    close_window("wrong keys");

    // partial keys: idle, then reset and restart
    reset();
    start_window();
    for (int n = 1; n < 16; n++) begin
      reset();
      shift(KEY >> (16 - n), n);
      idle(10);
      expect_out($sformatf("%0d bits then idle", n));
      reset();
      shift(KEY, 16 - n);
      expect_out($sformatf("remaining %0d bits after reset", 16 - n));
      reset();
      shift(KEY >> (16 - n), n);
      reset();
      shift(KEY, 16);
      check(tm === 1'b1, $sformatf("%0d bits, reset, full key: in", n));
    end
    close_window("partial keys");

    // shifted keys: extra leading bits, the key from clock 2 to 9
    reset();
    start_window();
    for (int lead = 1; lead <= 8; lead++) begin
      for (int value = 0; value < 2; value++) begin
        reset();
        for (int i = 0; i < lead; i++) clock(value[0]);
        shift(KEY, 16);
        expect_out($sformatf("key from clock %0d after %0d", lead + 1, value));
        shift(KEY, 16);
        expect_out($sformatf("key from clock %0d after %0d, repeated", lead + 1, value));
      end
    end
    close_window("shifted keys");

    // tdi pulses between tck edges are not sampled
    reset();
    start_window();
    for (int i = 15; i >= 0; i--) begin
      #5 tdi = KEY[i];
      #10 tdi = ~KEY[i];
      #2 tdi = KEY[i];
      #(HALF - 17) tck = 1'b1;
      #20 tdi = ~KEY[i];
      #2 tdi = KEY[i];
      #(HALF - 22) tck = 1'b0;
    end
    check(tm === 1'b1, "right key with tdi pulses: in");
    reset();
    for (int i = 15; i >= 0; i--) begin
      #5 tdi = ~KEY[i];
      #10 tdi = KEY[i];
      #2 tdi = ~KEY[i];
      #(HALF - 17) tck = 1'b1;
      #(HALF) tck = 1'b0;
    end
    expect_out("inverted key with pulses of the right bits");
    close_window("tdi pulses");

    // a tck pulse is one more clock: the key is then misaligned and must not enter,
    // unless the pulse itself samples the last bit of a right key
    start_window();
    for (int at = 0; at < 16; at++) begin
      reset();
      for (int i = 15; i >= 0; i--) begin
        #5 tdi = KEY[i];
        if (15 - i == at) begin
          #20 tck = 1'b1;
          #2 tck = 1'b0;
          #(HALF - 27) tck = 1'b1;
        end else
          #(HALF - 5) tck = 1'b1;
        #(HALF) tck = 1'b0;
      end
      if (at == 15)
        check(tm === 1'b1, "tck pulse before the 16th clock, last bit set: in");
      else
        expect_out($sformatf("tck pulse before clock %0d", at + 1));
    end
    reset();
    shift(~KEY, 16);
    #20 tck = 1'b1;
    #2 tck = 1'b0;
    shift(KEY, 16);
    expect_out("tck pulse after a wrong key");
    close_window("tck pulses");

    // short reset pulse, tck held high in test mode
    reset();
    start_window();
    shift(KEY, 16);
    tck = 1'b1;
    #100 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    #0.5 check(tm === 1'b0 && tm_b === 1'b1, "2 ns reset pulse, tck high: out");
    #100 tck = 1'b0;
    #100 expect_out("after the reset pulse");
    shift(KEY, 16);
    check(tm === 1'b1, "right key after the reset pulse: in");
    rst_n = 1'b0;
    #2000;
    rst_n = 1'b1;
    close_window("reset pulse");

    $display("%0d checks", checks);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
