`timescale 1ns/1ps

module model_tb;

  real vin, vss, vcore, vref, \force , iload;
  logic tm, tm_b, vsel, vsel_b;
  real vout, sense;

  polrail_model dut (.vin, .vss, .vcore, .vout, .vref, .\force (\force ), .sense, .tm, .tm_b, .vsel, .vsel_b, .iload);

  string out_path, run;
  real vdd, sample_ns, fine_ns, frequency, amplitude, offset_mv, ramp_ns, rload, until_ns;
  int out, dies, seed, range;

  task automatic ramp(input real from, input real to, input real edge_ns);
    for (int k = 1; k <= 200; k++) begin
      #(edge_ns / 200.0);
      iload = from + (to - from) * k / 200.0;
    end
  endtask

  // a coarser model step for the long runs
  task automatic set_step();
    real step;
    if ($value$plusargs("step=%f", step)) dut.step_ns = step;
  endtask

  task automatic write_samples(input real until_ns);
    while ($realtime < until_ns) begin
      $fdisplay(out, "%.3f %.7f %.7f %.6e %0d", $realtime, vout, sense, iload, tm);
      #(sample_ns);
    end
  endtask

  initial begin
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_tb: no +out=FILE");
    if (!$value$plusargs("run=%s", run)) run = "step";
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 3.3;
    if (!$value$plusargs("sample=%f", sample_ns)) sample_ns = 0.25;
    if (!$value$plusargs("until=%f", until_ns)) until_ns = 10000.0;
    if (!$value$plusargs("vsel=%d", range)) range = 0;
    if (range != 0 && range != 1) $fatal(1, "model_tb: +vsel is 0 or 1");
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "model_tb: cannot write %0s", out_path);
    vss = 0.0;
    vin = vdd;
    vcore = 1.2;
    vref = 0.6;
    iload = 1e-3;
    tm = 1'b0;
    tm_b = 1'b1;

    // vsel high selects 0.90 V, where the tester forces 0.90 V
    vsel = range == 1;
    vsel_b = range != 1;
    \force  = range == 1 ? 0.9 : 1.2;

    // 1 to 10 to 1 mA with 10 ns edges, then a test-mode read at 1 mA;
    // the model takes its fine step only around the edges
    if (run == "step") begin
      fork
        write_samples(10000.0);
        begin
          #0.01 fine_ns = dut.step_ns;
          dut.step_ns = 0.5;
          #2900 dut.step_ns = fine_ns;
          #100 ramp(1e-3, 10e-3, 10.0);
          #590 dut.step_ns = 0.5;
          #1300 dut.step_ns = fine_ns;
          #100 ramp(10e-3, 1e-3, 10.0);
          #590 dut.step_ns = 0.5;
          #400 tm = 1'b1; tm_b = 1'b0;
        end
      join
    end

    // 1 to 10 mA with 1 ns edges
    else if (run == "fast") begin
      fork
        write_samples(3400.0);
        begin
          #0.01 fine_ns = dut.step_ns;
          dut.step_ns = 0.5;
          #2900 dut.step_ns = fine_ns;
          #100 ramp(1e-3, 10e-3, 1.0);
        end
      join
    end

    // vin from rest to vdd in a ramp of ramp_ns, into a resistor
    else if (run == "power") begin
      if (!$value$plusargs("ramp=%f", ramp_ns)) $fatal(1, "model_tb: no +ramp=NS");
      if (!$value$plusargs("rload=%f", rload)) $fatal(1, "model_tb: no +rload=OHM");
      vin = 0.0;
      iload = 0.0;
      #0.01 set_step();
      fork
        write_samples(until_ns);
        forever begin
          #(dut.step_ns);
          vin = $realtime < ramp_ns ? vdd * $realtime / ramp_ns : vdd;
          iload = vout / rload;
        end
      join_any
    end

    // a sine on vin at 10 mA: vout sampled over four periods after two
    else if (run == "psrr") begin
      if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "model_tb: no +frequency=HZ");
      if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.01;
      #0.01 set_step();
      iload = 10e-3;
      #2000;
      fork
        forever begin
          #(dut.step_ns);
          vin = vdd + amplitude * $sin(2.0 * 3.141592653589793 * frequency * ($realtime - 2000.01) * 1e-9);
        end
        begin
          #(2.0e9 / frequency);
          write_samples($realtime + 4.0e9 / frequency);
          $fclose(out);
          $finish;
        end
      join
    end

    // one die a line: the normal output at 1 mA, then the test-mode read
    else if (run == "screen") begin
      if (!$value$plusargs("dies=%d", dies)) $fatal(1, "model_tb: no +dies=N");
      if (!$value$plusargs("seed=%d", seed)) seed = 1;
      if (!$value$plusargs("sigma_mv=%f", offset_mv)) $fatal(1, "model_tb: no +sigma_mv=MV");
      #0.01 set_step();
      $fdisplay(out, "# die offset_mv vout_v sense_v force_v");

      // the sense pad starts empty: one read first to charge it
      tm = 1'b1;
      tm_b = 1'b0;
      #3000;
      for (int die = 0; die < dies; die++) begin
        real draw, v_normal, v_sense;
        draw = offset_mv * 1e-3 * $dist_normal(seed, 0, 1000000) / 1000000.0;
        dut.vos = draw;
        tm = 1'b0;
        tm_b = 1'b1;
        #2000 v_normal = vout;
        tm = 1'b1;
        tm_b = 1'b0;
        #3000 v_sense = sense;
        $fdisplay(out, "%0d %.6f %.7f %.7f %.7f", die, draw * 1e3, v_normal, v_sense, \force );
      end
    end

    else $fatal(1, "model_tb: unknown run %0s", run);
    $fclose(out);
    $finish;
  end

endmodule
