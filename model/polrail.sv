`timescale 1ns/1ps

// force is a keyword, so that port is an escaped identifier: connect it as .\force (net)
module polrail_model (
  input  real  vin, vss, vcore,
  output real  vout,
  input  real  vref, \force ,
  output real  sense,
  input  logic tm, tm_b,
  output logic por_n,
  input  real  iload
);

  localparam int PASS = 0, CGS = 1, CGND = 2, GATE_N1 = 3, GATE_B6 = 4, GATE_A = 5, CGX = 6, SOFT = 7;
  localparam int CGB = 8, CSB = 9, KSG = 10, KSS = 11, LEAD = 12;
  localparam int TABLES = 13, POINTS = 512;
  localparam int OPEN = 0, NORMAL = 1, TEST = 2;

  // integration step, ns
  real step_ns;

  // levels at 1 mA where the blocks were characterised
  real vdd_char, vout_char, g_char, n1_char, vcm_char;

  // divider and first stage
  real beta, gm1, isrc, isnk, go1, vos_sys, kcm;
  real first_direct, tau_mirror, tau_stage;

  // nulling resistor, miller capacitor, n1 node
  real rc, cc, c1;

  // gate node and second stage
  real go2, rg;

  // the pass device's inner body: its resistance to the substrate and its whole
  // capacitance
  real rbody, cbody;

  // follower and output node
  real co, gdiv, eta, gds_pass;

  // pull-up bias b6 and xm7b gate a, each coupled to vout, as departures from vbp and na
  real cf, cb6, rb6, ca, cat, ra;

  // b6 into g through the drain overlap of xm6
  real cg6;

  // supply paths
  real gvin_g, gvin_1, cvin_g, cvin_o, kv6, kva;

  // test-mode switches and reference filter
  real tau_ref, tau_force, tau_div, tau_fbs, tau_sense;

  // level shifter, nominal: the lshift bench holds its break-before-make above 1 ns
  real t_bbm_ns = 3.0, vcore_ok = 0.75;

  // start of the bias core, soft-start capacitance
  real vin_on, csoft;

  // input offset of one die, set by a mismatch screen
  real vos = 0.0;

  // follower current; pass gate capacitance to vout and to ground behind rg, and the
  // rest of the gate node's, against vgs; gate current against n1, and its change
  // against b6 and a; soft-start charge current against n1; the shares of the pass
  // device's body capacitance on its gate and on vout, and the source current's
  // residual charge against its gate and against vout, against vgs; the lead that
  // the soft-start device needs over the (+) input, against vsoft less that input
  real tab [0:TABLES-1][0:POINTS-1];
  real tab_x0 [0:TABLES-1];
  real tab_dx [0:TABLES-1];
  int  tab_n [0:TABLES-1];

  // states
  real imirror, ifirst, v1, vcc, vg, vgi, db6, da, vp, fb, vsoft, vbody;
  real vout_state, sense_state;
  int  link;
  bit  started;

  assign vout = vout_state;
  assign sense = sense_state;

  real u;
  int k;
  int gate_k;
  real gate_f;
  int gate_tables [5] = '{CGX, CGB, CSB, KSG, KSS};

  function real lookup(input int id, input real x);
    u = (x - tab_x0[id]) / tab_dx[id];
    if (u <= 0.0) return tab[id][0];
    if (u >= tab_n[id] - 1) return tab[id][tab_n[id] - 1];
    k = $rtoi(u);
    return tab[id][k] + (u - k) * (tab[id][k + 1] - tab[id][k]);
  endfunction

  function real slope(input int id, input real x);
    u = (x - tab_x0[id]) / tab_dx[id];
    if (u <= 0.0 || u >= tab_n[id] - 1) return 0.0;
    k = $rtoi(u);
    return (tab[id][k + 1] - tab[id][k]) / tab_dx[id];
  endfunction

  function real first_stage(input real e);
    return e >= 0.0 ? isrc * $tanh(gm1 * e / isrc) : isnk * $tanh(gm1 * e / isnk);
  endfunction

  task automatic set_point(input int id, input int index, input real value);
    if (index < 0 || index >= POINTS) $fatal(1, "polrail_model: table index %0d out of range", index);
    tab[id][index] = value;
    if (index + 1 > tab_n[id]) tab_n[id] = index + 1;
  endtask

  // parameter file, one "name value" a line
  task automatic read_params(input string path);
    int fd, count, index;
    reg [8*64-1:0] name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "polrail_model: cannot read %0s", path);
    for (int id = 0; id < TABLES; id++) tab_n[id] = 0;
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, value);
      if (count == 2) begin
        if ($sscanf(name, "pass[%d]", index) == 1) set_point(PASS, index, value);
        else if ($sscanf(name, "cgs[%d]", index) == 1) set_point(CGS, index, value);
        else if ($sscanf(name, "cgnd[%d]", index) == 1) set_point(CGND, index, value);
        else if ($sscanf(name, "gate_n1[%d]", index) == 1) set_point(GATE_N1, index, value);
        else if ($sscanf(name, "gate_b6[%d]", index) == 1) set_point(GATE_B6, index, value);
        else if ($sscanf(name, "gate_a[%d]", index) == 1) set_point(GATE_A, index, value);
        else if ($sscanf(name, "cgx[%d]", index) == 1) set_point(CGX, index, value);
        else if ($sscanf(name, "soft[%d]", index) == 1) set_point(SOFT, index, value);
        else if ($sscanf(name, "cgb[%d]", index) == 1) set_point(CGB, index, value);
        else if ($sscanf(name, "csb[%d]", index) == 1) set_point(CSB, index, value);
        else if ($sscanf(name, "ksg[%d]", index) == 1) set_point(KSG, index, value);
        else if ($sscanf(name, "kss[%d]", index) == 1) set_point(KSS, index, value);
        else if ($sscanf(name, "lead[%d]", index) == 1) set_point(LEAD, index, value);
        else case (name)
          "pass_x0": tab_x0[PASS] = value;
          "pass_dx": tab_dx[PASS] = value;
          "cgs_x0": tab_x0[CGS] = value;
          "cgs_dx": tab_dx[CGS] = value;
          "cgnd_x0": tab_x0[CGND] = value;
          "cgnd_dx": tab_dx[CGND] = value;
          "gate_n1_x0": tab_x0[GATE_N1] = value;
          "gate_n1_dx": tab_dx[GATE_N1] = value;
          "gate_b6_x0": tab_x0[GATE_B6] = value;
          "gate_b6_dx": tab_dx[GATE_B6] = value;
          "gate_a_x0": tab_x0[GATE_A] = value;
          "gate_a_dx": tab_dx[GATE_A] = value;
          "cgx_x0": tab_x0[CGX] = value;
          "cgx_dx": tab_dx[CGX] = value;
          "soft_x0": tab_x0[SOFT] = value;
          "soft_dx": tab_dx[SOFT] = value;
          "cgb_x0": tab_x0[CGB] = value;
          "cgb_dx": tab_dx[CGB] = value;
          "csb_x0": tab_x0[CSB] = value;
          "csb_dx": tab_dx[CSB] = value;
          "ksg_x0": tab_x0[KSG] = value;
          "ksg_dx": tab_dx[KSG] = value;
          "kss_x0": tab_x0[KSS] = value;
          "kss_dx": tab_dx[KSS] = value;
          "lead_x0": tab_x0[LEAD] = value;
          "lead_dx": tab_dx[LEAD] = value;
          "step_ns": step_ns = value;
          "vdd_char": vdd_char = value;
          "vout_char": vout_char = value;
          "g_char": g_char = value;
          "n1_char": n1_char = value;
          "vcm_char": vcm_char = value;
          "beta": beta = value;
          "gm1": gm1 = value;
          "isrc": isrc = value;
          "isnk": isnk = value;
          "go1": go1 = value;
          "vos_sys": vos_sys = value;
          "kcm": kcm = value;
          "first_direct": first_direct = value;
          "tau_mirror": tau_mirror = value;
          "tau_stage": tau_stage = value;
          "rc": rc = value;
          "cc": cc = value;
          "c1": c1 = value;
          "go2": go2 = value;
          "rg": rg = value;
          "rbody": rbody = value;
          "cbody": cbody = value;
          "co": co = value;
          "gdiv": gdiv = value;
          "eta": eta = value;
          "gds_pass": gds_pass = value;
          "cf": cf = value;
          "cb6": cb6 = value;
          "rb6": rb6 = value;
          "ca": ca = value;
          "cat": cat = value;
          "ra": ra = value;
          "cg6": cg6 = value;
          "gvin_g": gvin_g = value;
          "gvin_1": gvin_1 = value;
          "cvin_g": cvin_g = value;
          "cvin_o": cvin_o = value;
          "kv6": kv6 = value;
          "kva": kva = value;
          "tau_ref": tau_ref = value;
          "tau_force": tau_force = value;
          "tau_div": tau_div = value;
          "tau_fbs": tau_fbs = value;
          "tau_sense": tau_sense = value;
          "t_bbm_ns": t_bbm_ns = value;
          "vcore_ok": vcore_ok = value;
          "vin_on": vin_on = value;
          "csoft": csoft = value;
          "vos": vos = value;
          default: $fatal(1, "polrail_model: unknown parameter %0s in %0s", name, path);
        endcase
      end else if (count > 0 || !$feof(fd)) begin
        $fatal(1, "polrail_model: unreadable line in %0s", path);
      end
    end
    $fclose(fd);
  endtask

  initial begin
    string path;
    load_typical();
    if ($value$plusargs("params=%s", path)) read_params(path);
    for (int id = 0; id < TABLES; id++)
      if (tab_n[id] < 2) $fatal(1, "polrail_model: table %0d has fewer than two points", id);
    foreach (gate_tables[index])
      if (tab_x0[gate_tables[index]] != tab_x0[CGS] || tab_dx[gate_tables[index]] != tab_dx[CGS] ||
          tab_n[gate_tables[index]] != tab_n[CGS])
        $fatal(1, "polrail_model: the pass gate's tables are not on one grid");
    if (rbody <= 0.0 || cbody <= 0.0)
      $fatal(1, "polrail_model: the pass device's body is missing");
    if (step_ns <= 0.0 || rg <= 0.0 || csoft <= 0.0 || vin_on <= 0.0 || tau_ref <= 0.0 || tau_force <= 0.0 ||
        tau_div <= 0.0 || tau_fbs <= 0.0 || tau_sense <= 0.0 || t_bbm_ns <= 0.0)
      $fatal(1, "polrail_model: a time constant, rg, csoft or vin_on is missing");
    imirror = 0.0; ifirst = 0.0; v1 = 0.0; vcc = 0.0; vg = 0.0; vgi = 0.0;
    db6 = 0.0; da = 0.0; vp = 0.0; fb = 0.0; vsoft = 0.0; vbody = 0.0;
    vout_state = 0.0;
    sense_state = 0.0;
    link = NORMAL;
    started = 0;
  end

  // power-on reset of the logic, without the detector's release delay
  assign por_n = started && vcore - vss > vcore_ok;

  // break-before-make on every change of the requested mode
  wire test_request = tm === 1'b1 && tm_b === 1'b0 && vcore - vss > vcore_ok;

  always @(test_request) begin
    link = OPEN;
    #(t_bbm_ns);
    link = test_request ? TEST : NORMAL;
  end

  real dt, supply, dvin, vin_last, vplus, vsoft_in, e, istage, i1, ib, igate;
  real vgs, vgs_body, ipass, gmp, cgs_now, cgx_now, cgnd_now, cgb_now, csb_now, ksg_now, kss_now;
  real k6, ka, tau6, taua, grg;
  real m11, m12, m21, m22, m23, m32, m33, r1, r2, r3, dvg, dvgi, dvout, db6_step, body_step;

  initial begin
    #0;
    vin_last = vin - vss;
    db6_step = 0.0;
    body_step = 0.0;
    forever begin
      #(step_ns);
      dt = step_ns * 1e-9;
      supply = vin - vss;
      dvin = supply - vin_last;
      vin_last = supply;

      // start at the operating point when the supply is already up, else from rest
      if (!started && supply > vin_on) begin
        started = 1;
        if (supply > 0.9 * vdd_char) begin
          v1 = n1_char; vg = g_char; vgi = g_char; vcc = n1_char - g_char; vout_state = vout_char;
          vp = vref - vss; fb = beta * vout_char; vsoft = supply;
        end
      end

      // soft start, charged while xm7 conducts; reference filter; the (+) input is
      // the lower of the filtered reference and vsoft with the soft-start device's lead
      vsoft = started ? vsoft + dt * lookup(SOFT, v1) / csoft : 0.0;
      vsoft = vsoft < supply ? vsoft : supply;
      vp = link == NORMAL ? vp + dt * (vref - vss - vp) / tau_ref : link == TEST ? vp + dt * (\force - vss - vp) / tau_force : vp;
      vsoft_in = vsoft + lookup(LEAD, vsoft - vp);
      vplus = vp < vsoft_in ? vp : vsoft_in;

      // first stage into n1, slew limited, its mirror half lagging
      e = fb - vplus + vos_sys + vos + kcm * ((vplus + fb) / 2.0 - vcm_char);
      istage = started ? first_stage(e) + gvin_1 * (supply - vdd_char) : 0.0;
      imirror = imirror + dt / (tau_mirror + dt) * ((1.0 - first_direct) * istage - imirror);
      ifirst = ifirst + dt / (tau_stage + dt) * (first_direct * istage + imirror - ifirst);
      i1 = ifirst - go1 * (v1 - n1_char);

      // nulling resistor and miller capacitor from n1 to g
      ib = (v1 - vg - vcc) / rc;
      v1 = v1 + dt * (i1 - ib) / c1;
      v1 = v1 > supply ? supply : v1 < 0.0 ? 0.0 : v1;
      vcc = vcc + dt * ib / cc;

      // gate current: xm7, the coupled pull-up and xm7b, within their tables
      igate = lookup(GATE_N1, v1) + lookup(GATE_B6, db6) + lookup(GATE_A, da) - go2 * (vg - g_char) + gvin_g * (supply - vdd_char) + ib;
      igate = started ? igate : 0.0;

      // follower with body effect from its inner body, behind its gate resistance
      vgs = vgi - vout_state;
      vgs_body = vgs + eta * (vout_char - vout_state + vbody);
      ipass = lookup(PASS, vgs_body) + gds_pass * (supply - vdd_char);
      gmp = ipass > 0.0 ? slope(PASS, vgs_body) : 0.0;
      ipass = ipass > 0.0 ? ipass : 0.0;
      // the pass gate's tables share one grid, so one index serves them all
      u = (vgs - tab_x0[CGS]) / tab_dx[CGS];
      gate_k = u <= 0.0 ? 0 : u >= tab_n[CGS] - 1 ? tab_n[CGS] - 2 : $rtoi(u);
      gate_f = u <= 0.0 ? 0.0 : u >= tab_n[CGS] - 1 ? 1.0 : u - gate_k;
      cgs_now = tab[CGS][gate_k] + gate_f * (tab[CGS][gate_k + 1] - tab[CGS][gate_k]);
      cgx_now = tab[CGX][gate_k] + gate_f * (tab[CGX][gate_k + 1] - tab[CGX][gate_k]);
      cgnd_now = lookup(CGND, vg - vout_state);
      cgb_now = tab[CGB][gate_k] + gate_f * (tab[CGB][gate_k + 1] - tab[CGB][gate_k]);
      csb_now = tab[CSB][gate_k] + gate_f * (tab[CSB][gate_k + 1] - tab[CSB][gate_k]);
      ksg_now = tab[KSG][gate_k] + gate_f * (tab[KSG][gate_k + 1] - tab[KSG][gate_k]);
      kss_now = tab[KSS][gate_k] + gate_f * (tab[KSS][gate_k + 1] - tab[KSS][gate_k]);
      k6 = cf / cb6;
      ka = ca / cat;
      tau6 = rb6 * cb6;
      taua = ra * cat;
      grg = dt / rg;

      // gate, inner gate and output, implicit in the follower
      m11 = cgnd_now + grg;
      m12 = -grg;
      r1 = dt * igate - grg * (vg - vgi) + cvin_g * dvin + cg6 * db6_step;
      m21 = -grg;
      m22 = cgs_now + cgx_now + grg;
      m23 = -cgs_now;
      r2 = grg * (vg - vgi) + cgb_now * body_step;
      m32 = -cgs_now - dt * gmp - ksg_now;
      m33 = co + cf * (1.0 - k6) + ca * (1.0 - ka) + cgs_now + dt * gmp * (1.0 + eta) - kss_now;
      r3 = dt * (ipass - gdiv * vout_state - iload - cf * db6 / tau6 - ca * da / taua) + cvin_o * dvin + csb_now * body_step;
      m22 = m22 - m21 / m11 * m12;
      r2 = r2 - m21 / m11 * r1;
      m33 = m33 - m32 / m22 * m23;
      r3 = r3 - m32 / m22 * r2;
      dvout = r3 / m33;
      dvgi = (r2 - m23 * dvout) / m22;
      dvg = (r1 - m12 * dvgi) / m11;
      vg = vg + dvg > supply ? supply : vg + dvg < 0.0 ? 0.0 : vg + dvg;
      vgi = vgi + dvgi;
      vout_state = vout_state + dvout > 0.0 ? vout_state + dvout : 0.0;

      // inner body, moved by the gate, vout and the drain, and held by the substrate
      body_step = vbody;
      vbody = (cbody * vbody + cgb_now * dvgi + csb_now * dvout + (cbody - cgb_now - csb_now) * dvin) / (cbody + dt / rbody);
      body_step = vbody - body_step;

      // b6 and a follow vout through their coupling capacitors, lag vin, and relax;
      // they sit at their references until the bias core runs
      db6_step = db6;
      db6 = started ? db6 + k6 * dvout - kv6 * dvin - dt * db6 / tau6 : 0.0;
      db6_step = db6 - db6_step;
      da = started ? da + ka * dvout - kva * dvin - dt * da / taua : 0.0;

      // fb through the divider, or through tg_fbs in test mode
      fb = link == NORMAL ? fb + beta * dvout + dt * (beta * vout_state - fb) / tau_div : link == TEST ? fb + beta * dvout + dt * (vout_state - fb) / tau_fbs : fb + beta * dvout;

      // sense pad, fed in test mode only
      sense_state = link == TEST ? sense_state + dt * (vout_state - sense_state) / tau_sense : sense_state;
    end
  end

  // typical corner, written by tclsh model/model.tcl -typical FILE from a tt run
  // TYPICAL BEGIN
  task automatic load_typical();
    step_ns = 0.1;
    vdd_char = 3.3;
    vout_char = 1.19983;
    g_char = 2.04237;
    n1_char = 0.774069;
    beta = 0.50008;
    gm1 = 0.000148081191;
    isrc = 1.92881118e-05;
    isnk = 1.91938724e-05;
    vos_sys = -3.63079071e-05;
    vcm_char = 0.599993;
    kcm = 3.12882668e-06;
    go1 = 7.6338318e-07;
    gdiv = 8.56865468e-06;
    go2 = 3.62567638e-05;
    eta = 0.189193907;
    gds_pass = 0.000456178218;
    gvin_g = 1.20527697e-05;
    gvin_1 = 9.15536646e-11;
    cc = 7.87128433e-13;
    rc = 20366.0154;
    c1 = 1.95098495e-13;
    rg = 35.8481278;
    rbody = 280.092973;
    cbody = 5.08533538e-12;
    first_direct = 0.15485278;
    tau_mirror = 2.5e-09;
    tau_stage = 0;
    cf = 1.47277205e-11;
    cb6 = 1.75401419e-11;
    rb6 = 7998.70263;
    ca = 2.00535002e-12;
    cat = 2.06723573e-12;
    ra = 115759.956;
    co = 5.18003212e-11;
    cg6 = 7.4842729e-13;
    csoft = 8.08439337e-13;
    vin_on = 1.23975441;
    tau_ref = 5.32298443e-08;
    tau_div = 4.99898078e-08;
    tau_force = 3.8002891e-08;
    tau_fbs = 3.75751332e-08;
    tau_sense = 2.05890966e-07;
    kv6 = 0.830396265;
    kva = 0.00821559705;
    cvin_o = 5.14602044e-12;
    cvin_g = 3.19564027e-12;
    begin
      real v [0:219] = '{
        1.12816e-11, 3.61122e-11, 6.52815e-11, 9.95318e-11, 1.39617e-10, 1.86635e-10,
        2.41729e-10, 3.06365e-10, 3.82281e-10, 4.71266e-10, 5.75617e-10, 6.98056e-10,
        8.41634e-10, 1.01008e-09, 1.20772e-09, 1.43955e-09, 1.71153e-09, 2.03061e-09,
        2.40499e-09, 2.84423e-09, 3.35957e-09, 3.96429e-09, 4.6739e-09, 5.50655e-09,
        6.48358e-09, 7.6301e-09, 8.97562e-09, 1.05547e-08, 1.24079e-08, 1.45828e-08,
        1.71354e-08, 2.01314e-08, 2.36479e-08, 2.77755e-08, 3.26205e-08, 3.83076e-08,
        4.49836e-08, 5.28205e-08, 6.20204e-08, 7.33846e-08, 8.67446e-08, 1.01848e-07,
        1.1958e-07, 1.40399e-07, 1.64843e-07, 1.93544e-07, 2.27245e-07, 2.66817e-07,
        3.13284e-07, 3.67849e-07, 4.31925e-07, 5.07171e-07, 5.95537e-07, 6.99311e-07,
        8.21184e-07, 9.64314e-07, 1.13241e-06, 1.32984e-06, 1.56171e-06, 1.83403e-06,
        2.15388e-06, 2.52954e-06, 2.97075e-06, 3.48895e-06, 4.09757e-06, 4.81236e-06,
        5.65183e-06, 6.63771e-06, 7.79546e-06, 9.15498e-06, 1.07513e-05, 1.26255e-05,
        1.48258e-05, 1.74086e-05, 2.04397e-05, 2.39965e-05, 2.81691e-05, 3.30628e-05,
        3.88005e-05, 4.5525e-05, 5.34027e-05, 6.26265e-05, 7.34195e-05, 8.60397e-05,
        0.000100784, 0.000117992, 0.000138055, 0.000161412, 0.000188566, 0.000220077,
        0.000256574, 0.000298753, 0.000347376, 0.000403276, 0.000467349, 0.000540553,
        0.000623898, 0.000718437, 0.000825262, 0.000945484, 0.00108023, 0.00123062,
        0.00139778, 0.00158281, 0.00178676, 0.0020107, 0.00225561, 0.00252246, 0.00281216,
        0.00312561, 0.00346364, 0.00382704, 0.00421657, 0.00463296, 0.0050769, 0.00554905,
        0.00605003, 0.00658045, 0.00714087, 0.00773186, 0.00835393, 0.0090076, 0.00969336,
        0.0104117, 0.011163, 0.0119478, 0.0127665, 0.0136194, 0.014507, 0.0154297,
        0.0163878, 0.0173817, 0.0184117, 0.0194781, 0.0205814, 0.0217217, 0.0228995,
        0.0241149, 0.0253683, 0.0266599, 0.02799, 0.0293589, 0.0307667, 0.0322138,
        0.0337003, 0.0352265, 0.0367926, 0.0383987, 0.0400451, 0.0417319, 0.0434593,
        0.0452275, 0.0470367, 0.0488869, 0.0507783, 0.0527111, 0.0546854, 0.0567013,
        0.0587589, 0.0608583, 0.0629997, 0.065183, 0.0674085, 0.0696761, 0.0719859,
        0.0743381, 0.0767326, 0.0791695, 0.0816489, 0.0841707, 0.0867351, 0.089342,
        0.0919915, 0.0946835, 0.0974182, 0.100195, 0.103015, 0.105878, 0.108782, 0.11173,
        0.11472, 0.117752, 0.120827, 0.123944, 0.127104, 0.130306, 0.13355, 0.136836,
        0.140164, 0.143535, 0.146947, 0.150401, 0.153897, 0.157435, 0.161014, 0.164635,
        0.168297, 0.172, 0.175745, 0.17953, 0.183357, 0.187224, 0.191133, 0.195081,
        0.19907, 0.20309, 0.207149, 0.211259, 0.215408, 0.219597, 0.223826, 0.228094,
        0.232401, 0.236748, 0.241133, 0.245557, 0.25002, 0.254521, 0.25906, 0.263637
      };
      tab_x0[PASS] = 0.345;
      tab_dx[PASS] = 0.005;
      tab_n[PASS] = 220;
      for (int index = 0; index < 220; index++) tab[PASS][index] = v[index];
    end
    begin
      real v [0:16] = '{
        2.26401e-12, 2.30793e-12, 2.35185e-12, 2.39577e-12, 2.43969e-12, 2.4836e-12,
        2.52752e-12, 2.57144e-12, 2.61536e-12, 3.58753e-12, 5.94679e-12, 8.7115e-12,
        1.06833e-11, 1.19049e-11, 1.26839e-11, 1.31515e-11, 1.36191e-11
      };
      tab_x0[CGS] = 0.34254;
      tab_dx[CGS] = 0.05;
      tab_n[CGS] = 17;
      for (int index = 0; index < 17; index++) tab[CGS][index] = v[index];
    end
    begin
      real v [0:16] = '{
        4.25765e-12, 4.25789e-12, 4.25812e-12, 4.25836e-12, 4.2586e-12, 4.25884e-12,
        4.25908e-12, 4.25932e-12, 4.25956e-12, 4.25986e-12, 4.26018e-12, 4.26056e-12,
        4.26093e-12, 4.26132e-12, 4.26172e-12, 4.26223e-12, 4.26274e-12
      };
      tab_x0[CGND] = 0.34254;
      tab_dx[CGND] = 0.05;
      tab_n[CGND] = 17;
      for (int index = 0; index < 17; index++) tab[CGND][index] = v[index];
    end
    begin
      real v [0:77] = '{
        0.000201017, 0.000201017, 0.000201017, 0.000201017, 0.000201017, 0.000201017,
        0.000201017, 0.000201017, 0.000201017, 0.000201017, 0.000201017, 0.000201017,
        0.000201017, 0.000201016, 0.000201015, 0.000201013, 0.00020101, 0.000201004,
        0.000200993, 0.000200973, 0.000200939, 0.000200876, 0.000200765, 0.000200565,
        0.000200209, 0.00019958, 0.000198485, 0.000196626, 0.000193585, 0.000188835,
        0.000181797, 0.000171899, 0.000158624, 0.00014152, 0.000120199, 9.43269e-05,
        6.36113e-05, 2.77973e-05, -1.3338e-05, -5.99886e-05, -0.000112322, -0.000170479,
        -0.000234579, -0.000304718, -0.000380969, -0.000463389, -0.000552012, -0.000646855,
        -0.000747921, -0.000855195, -0.000968648, -0.00108824, -0.00121391, -0.00134559,
        -0.00148322, -0.0016267, -0.00177594, -0.00193084, -0.00209129, -0.00225717,
        -0.00242838, -0.00260478, -0.00278626, -0.00297268, -0.00316391, -0.00335983,
        -0.0035603, -0.00376519, -0.00397436, -0.00418768, -0.00440503, -0.00462627,
        -0.00485128, -0.00507992, -0.00531207, -0.00554761, -0.00578641, -0.00602837
      };
      tab_x0[GATE_N1] = 0.02;
      tab_dx[GATE_N1] = 0.02;
      tab_n[GATE_N1] = 78;
      for (int index = 0; index < 78; index++) tab[GATE_N1][index] = v[index];
    end
    begin
      real v [0:95] = '{
        0.000356941, 0.00030873, 0.000262599, 0.000218628, 0.000176802, 0.000137137,
        9.96213e-05, 6.42714e-05, 3.108e-05, 0, -2.88489e-05, -5.56053e-05, -8.02409e-05,
        -0.000102757, -0.000123215, -0.000141644, -0.000158026, -0.000172395, -0.000184896,
        -0.00019558, -0.000204714, -0.000211849, -0.000217489, -0.000221522, -0.000225555,
        -0.000227454, -0.000227597, -0.00022774, -0.000227884, -0.000228027, -0.00022817,
        -0.000228313, -0.000228457, -0.0002286, -0.000228743, -0.000228886, -0.00022903,
        -0.000229173, -0.000229316, -0.000229459, -0.000229603, -0.000229746, -0.000229889,
        -0.000230032, -0.000230176, -0.000230319, -0.000230462, -0.000230605, -0.000230749,
        -0.000230892, -0.000231035, -0.000231178, -0.000231322, -0.000231465, -0.000231608,
        -0.000231751, -0.000231895, -0.000232038, -0.000232181, -0.000232324, -0.000232468,
        -0.000232611, -0.000232754, -0.000232897, -0.000233041, -0.000233184, -0.000233327,
        -0.000233392, -0.000233392, -0.000233392, -0.000233392, -0.000233392, -0.000233392,
        -0.000233392, -0.000233392, -0.000233392, -0.000233392, -0.000233392, -0.000233392,
        -0.000233392, -0.000233392, -0.000233392, -0.000233392, -0.000233392, -0.000233392,
        -0.000233392, -0.000233392, -0.000233392, -0.000233392, -0.000233392, -0.000233392,
        -0.000233392, -0.000233392, -0.000233392, -0.000233392, -0.000233392
      };
      tab_x0[GATE_B6] = -0.18;
      tab_dx[GATE_B6] = 0.02;
      tab_n[GATE_B6] = 96;
      for (int index = 0; index < 96; index++) tab[GATE_B6][index] = v[index];
    end
    begin
      real v [0:139] = '{
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05, 3.23717e-05,
        3.23717e-05, 3.23716e-05, 3.23716e-05, 3.23714e-05, 3.23712e-05, 3.23709e-05,
        3.237e-05, 3.23691e-05, 3.23665e-05, 3.23623e-05, 3.2358e-05, 3.23408e-05,
        3.23219e-05, 3.22814e-05, 3.22008e-05, 3.21203e-05, 3.18393e-05, 3.15285e-05,
        3.09313e-05, 2.99647e-05, 2.89494e-05, 2.67189e-05, 2.44883e-05, 2.10627e-05,
        1.70469e-05, 1.23332e-05, 6.16662e-06, 0, -8.57588e-06, -1.71518e-05, -2.75244e-05,
        -3.86923e-05, -5.09504e-05, -6.48317e-05, -7.9058e-05, -9.57223e-05, -0.000112387,
        -0.00013146, -0.000150932, -0.00017209, -0.000194356, -0.000217607, -0.000242623,
        -0.000267965, -0.000295659, -0.000323353, -0.000353358, -0.000383638, -0.000415586,
        -0.000448344
      };
      tab_x0[GATE_A] = -2.34;
      tab_dx[GATE_A] = 0.02;
      tab_n[GATE_A] = 140;
      for (int index = 0; index < 140; index++) tab[GATE_A][index] = v[index];
    end
    begin
      real v [0:16] = '{
        4.96941e-12, 4.94886e-12, 4.92831e-12, 4.90777e-12, 4.88722e-12, 4.86667e-12,
        4.84612e-12, 4.82558e-12, 4.80503e-12, 4.64199e-12, 4.26483e-12, 3.83226e-12,
        3.5309e-12, 3.35056e-12, 3.24114e-12, 3.18121e-12, 3.12128e-12
      };
      tab_x0[CGX] = 0.34254;
      tab_dx[CGX] = 0.05;
      tab_n[CGX] = 17;
      for (int index = 0; index < 17; index++) tab[CGX][index] = v[index];
    end
    begin
      real v [0:77] = '{
        -3.30374e-10, -3.30374e-10, -3.30374e-10, -3.30374e-10, -3.30307e-10, -3.30147e-10,
        -3.30147e-10, -3.30079e-10, -3.29919e-10, -3.29784e-10, -3.29262e-10, -3.28513e-10,
        -3.27401e-10, -3.2527e-10, -3.21185e-10, -3.14219e-10, -3.01788e-10, -2.79485e-10,
        -2.40008e-10, -1.69452e-10, -4.32389e-11, 1.81527e-10, 5.8235e-10, 1.29539e-09,
        2.55846e-09, 4.77928e-09, 8.62597e-09, 1.51172e-08, 2.56385e-08, 4.18107e-08,
        6.52244e-08, 9.71902e-08, 1.38636e-07, 1.90149e-07, 2.52079e-07, 3.2463e-07,
        4.07919e-07, 5.0201e-07, 6.06929e-07, 7.22672e-07, 8.4921e-07, 9.86488e-07,
        1.13443e-06, 1.29293e-06, 1.46188e-06, 1.64114e-06, 1.83056e-06, 2.02997e-06,
        2.2392e-06, 2.45804e-06, 2.68631e-06, 2.9238e-06, 3.17028e-06, 3.42555e-06,
        3.68938e-06, 3.96155e-06, 4.24182e-06, 4.52996e-06, 4.82575e-06, 5.12896e-06,
        5.43936e-06, 5.75671e-06, 6.08081e-06, 6.41141e-06, 6.7483e-06, 7.09125e-06,
        7.44006e-06, 7.79451e-06, 8.15438e-06, 8.51947e-06, 8.88956e-06, 9.26446e-06,
        9.64397e-06, 1.00279e-05, 1.0416e-05, 1.08081e-05, 1.1204e-05, 1.16036e-05
      };
      tab_x0[SOFT] = 0.02;
      tab_dx[SOFT] = 0.02;
      tab_n[SOFT] = 78;
      for (int index = 0; index < 78; index++) tab[SOFT][index] = v[index];
    end
    begin
      real v [0:16] = '{
        3.23038e-12, 3.19955e-12, 3.16871e-12, 3.13787e-12, 3.10703e-12, 3.07619e-12,
        3.04535e-12, 3.01452e-12, 2.98368e-12, 2.83525e-12, 2.50733e-12, 2.12855e-12,
        1.85809e-12, 1.6915e-12, 1.58783e-12, 1.52982e-12, 1.47181e-12
      };
      tab_x0[CGB] = 0.34254;
      tab_dx[CGB] = 0.05;
      tab_n[CGB] = 17;
      for (int index = 0; index < 17; index++) tab[CGB][index] = v[index];
    end
    begin
      real v [0:16] = '{
        1.08322e-12, 1.08949e-12, 1.09577e-12, 1.10204e-12, 1.10831e-12, 1.11458e-12,
        1.12086e-12, 1.12713e-12, 1.1334e-12, 1.2849e-12, 1.65337e-12, 2.08799e-12,
        2.39979e-12, 2.59246e-12, 2.71278e-12, 2.77963e-12, 2.84649e-12
      };
      tab_x0[CSB] = 0.34254;
      tab_dx[CSB] = 0.05;
      tab_n[CSB] = 17;
      for (int index = 0; index < 17; index++) tab[CSB][index] = v[index];
    end
    begin
      real v [0:16] = '{
        -2.93163e-14, -3.14406e-14, -3.35649e-14, -3.56892e-14, -3.78135e-14, -3.99378e-14,
        -4.20621e-14, -4.41864e-14, -4.63106e-14, -1.0121e-13, -1.01126e-13, 3.71865e-13,
        1.54259e-12, 3.28821e-12, 5.43172e-12, 7.92203e-12, 1.04123e-11
      };
      tab_x0[KSG] = 0.34254;
      tab_dx[KSG] = 0.05;
      tab_n[KSG] = 17;
      for (int index = 0; index < 17; index++) tab[KSG][index] = v[index];
    end
    begin
      real v [0:16] = '{
        -1.90986e-17, 1.0538e-14, 2.1095e-14, 3.16521e-14, 4.22091e-14, 5.27662e-14,
        6.33233e-14, 7.38803e-14, 8.44374e-14, 3.54259e-13, 1.02893e-12, 1.82128e-12,
        2.26759e-12, 2.33523e-12, 2.17399e-12, 1.92401e-12, 1.67403e-12
      };
      tab_x0[KSS] = 0.34254;
      tab_dx[KSS] = 0.05;
      tab_n[KSS] = 17;
      for (int index = 0; index < 17; index++) tab[KSS][index] = v[index];
    end
    begin
      real v [0:30] = '{
        0.114397, 0.113865, 0.113333, 0.112801, 0.112269, 0.111737, 0.110381, 0.107276,
        0.104172, 0.101067, 0.097962, 0.0908504, 0.0831941, 0.0755377, 0.065597, 0.0543674,
        0.0431377, 0.029842, 0.0159914, 0.00144536, -0.0144, -0.0302453, -0.0475793,
        -0.0650061, -0.0835079, -0.102347, -0.121878, -0.141409, -0.160939, -0.18047,
        -0.200001
      };
      tab_x0[LEAD] = -0.4;
      tab_dx[LEAD] = 0.02;
      tab_n[LEAD] = 31;
      for (int index = 0; index < 31; index++) tab[LEAD][index] = v[index];
    end
  endtask
  // TYPICAL END

endmodule
