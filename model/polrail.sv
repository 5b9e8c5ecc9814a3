`timescale 1ns/1ps

// force is a keyword, so that port is an escaped identifier: connect it as .\force (net)
module polrail_model (
  input  real  vin, vss, vcore,
  output real  vout,
  input  real  vref, \force ,
  output real  sense,
  input  logic tm, tm_b, vsel, vsel_b,
  output logic por_n,
  input  real  iload
);

  localparam int PASS = 0, CGS = 1, CGND = 2, GATE_N1 = 3, GATE_B6 = 4, GATE_A = 5, CGX = 6, SOFT = 7;
  localparam int CGB = 8, CSB = 9, KSG = 10, KSS = 11, LEAD = 12, CBODY = 13;
  localparam int TABLES = 14, POINTS = 512;
  localparam int OPEN = 0, NORMAL = 1, TEST = 2;

  // integration step, ns
  real step_ns;

  // levels at 1 mA where the blocks were characterised
  real vdd_char, vout_char, g_char, n1_char, vcm_char;

  // divider taps of the 1.20 V and the 0.90 V range, and first stage
  real beta12, beta09, gm1, isrc, isnk, go1, vos_sys, kcm;
  real first_direct, tau_mirror, tau_stage;

  // nulling resistor in each range, miller capacitor, n1 node
  real rc12, rc09, cc, c1;

  // gate node and second stage
  real go2, rg;

  // the pass device's inner body: its resistance to the substrate (its whole
  // capacitance is a table)
  real rbody;

  // follower and output node
  real co, gdiv, eta, gds_pass;

  // pull-up bias b6 and xm7b gate a, each coupled to vout, as departures from vbp and na
  real cf, cb6, rb6, ca, cat, ra;

  // b6 into g through the drain overlap of xm6
  real cg6;

  // supply paths
  real gvin_g, gvin_1, cvin_g, cvin_o, kv6, kva;

  // test-mode switches and reference filter
  real tau_ref, tau_force, tau_div12, tau_div09, tau_fbs, tau_sense;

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
  // the soft-start device needs over the (+) input, against vsoft less that input;
  // the body's whole capacitance against vgs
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
  int gate_tables [6] = '{CGX, CGB, CSB, KSG, KSS, CBODY};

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
        else if ($sscanf(name, "cbody[%d]", index) == 1) set_point(CBODY, index, value);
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
          "cbody_x0": tab_x0[CBODY] = value;
          "cbody_dx": tab_dx[CBODY] = value;
          "step_ns": step_ns = value;
          "vdd_char": vdd_char = value;
          "vout_char": vout_char = value;
          "g_char": g_char = value;
          "n1_char": n1_char = value;
          "vcm_char": vcm_char = value;
          "beta12": beta12 = value;
          "beta09": beta09 = value;
          "gm1": gm1 = value;
          "isrc": isrc = value;
          "isnk": isnk = value;
          "go1": go1 = value;
          "vos_sys": vos_sys = value;
          "kcm": kcm = value;
          "first_direct": first_direct = value;
          "tau_mirror": tau_mirror = value;
          "tau_stage": tau_stage = value;
          "rc12": rc12 = value;
          "rc09": rc09 = value;
          "cc": cc = value;
          "c1": c1 = value;
          "go2": go2 = value;
          "rg": rg = value;
          "rbody": rbody = value;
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
          "tau_div12": tau_div12 = value;
          "tau_div09": tau_div09 = value;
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
    if (rbody <= 0.0 || tab[CBODY][0] <= 0.0)
      $fatal(1, "polrail_model: the pass device's body is missing");
    if (step_ns <= 0.0 || rg <= 0.0 || csoft <= 0.0 || vin_on <= 0.0 || tau_ref <= 0.0 || tau_force <= 0.0 ||
        tau_div12 <= 0.0 || tau_div09 <= 0.0 || tau_fbs <= 0.0 || tau_sense <= 0.0 || t_bbm_ns <= 0.0)
      $fatal(1, "polrail_model: a time constant, rg, csoft or vin_on is missing");
    if (beta12 <= 0.0 || beta09 <= beta12 || rc12 <= 0.0 || rc09 <= 0.0)
      $fatal(1, "polrail_model: a divider tap or a nulling resistor is missing");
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

  // the range channel holds the 1.20 V range until vcore is good
  wire low_range = vsel === 1'b1 && vsel_b === 1'b0 && vcore - vss > vcore_ok;

  real dt, supply, dvin, vin_last, vplus, vsoft_in, e, istage, i1, ib, igate;
  real beta, beta_last, rc, tau_div;
  real vgs, vgs_body, ipass, gmp, cgs_now, cgx_now, cgnd_now, cgb_now, csb_now, ksg_now, kss_now, cbody_now;
  real k6, ka, tau6, taua, grg;
  real m11, m12, m21, m22, m23, m32, m33, r1, r2, r3, dvg, dvgi, dvout, db6_step, body_step;

  initial begin
    #0;
    vin_last = vin - vss;
    db6_step = 0.0;
    body_step = 0.0;
    beta = low_range ? beta09 : beta12;
    forever begin
      #(step_ns);
      dt = step_ns * 1e-9;
      supply = vin - vss;
      dvin = supply - vin_last;
      vin_last = supply;

      // the range's divider tap and nulling resistor; fb moves to the other tap at once
      beta_last = beta;
      beta = low_range ? beta09 : beta12;
      rc = low_range ? rc09 : rc12;
      tau_div = low_range ? tau_div09 : tau_div12;
      fb = link == NORMAL ? fb + (beta - beta_last) * vout_state : fb;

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
      cbody_now = tab[CBODY][gate_k] + gate_f * (tab[CBODY][gate_k + 1] - tab[CBODY][gate_k]);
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
      vbody = (cbody_now * vbody + cgb_now * dvgi + csb_now * dvout + (cbody_now - cgb_now - csb_now) * dvin) / (cbody_now + dt / rbody);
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
    g_char = 2.04238;
    n1_char = 0.774649;
    beta12 = 0.500077;
    beta09 = 0.666709;
    gm1 = 0.000149058196;
    isrc = 1.95372256e-05;
    isnk = 1.93612534e-05;
    vos_sys = -3.42155796e-05;
    vcm_char = 0.599991;
    kcm = -2.42213563e-06;
    go1 = 7.68892495e-07;
    gdiv = 8.56862427e-06;
    go2 = 4.62975213e-05;
    eta = 0.189195241;
    gds_pass = 0.000456282696;
    gvin_g = 1.96415991e-05;
    gvin_1 = 7.49192169e-10;
    cc = 7.29264704e-13;
    c1 = 1.91259678e-13;
    rc12 = 22618.2637;
    rc09 = 17195.7796;
    rg = 35.8477944;
    rbody = 280.092389;
    first_direct = 0.318621554;
    tau_mirror = 2e-09;
    tau_stage = 1.15e-09;
    cf = 5.48483213e-12;
    cb6 = 6.47108762e-12;
    rb6 = 4482.10976;
    ca = 2.00716467e-12;
    cat = 2.06515226e-12;
    ra = 115770.573;
    co = 5.18167744e-11;
    cg6 = 1.39072858e-13;
    csoft = 8.08484343e-13;
    vin_on = 1.24553474;
    tau_ref = 5.35150591e-08;
    tau_div12 = 5.10292249e-08;
    tau_div09 = 5.10292249e-08;
    tau_force = 3.81959802e-08;
    tau_fbs = 3.82041318e-08;
    tau_sense = 2.0589508e-07;
    kv6 = -0.0364684085;
    kva = 0.00856032389;
    cvin_o = 7.11844356e-12;
    cvin_g = 1.71634282e-11;
    begin
      real v [0:219] = '{
        1.12994e-11, 3.61773e-11, 6.54282e-11, 9.96808e-11, 1.39604e-10, 1.86667e-10,
        2.41826e-10, 3.06403e-10, 3.82373e-10, 4.71391e-10, 5.75683e-10, 6.98093e-10,
        8.4165e-10, 1.01011e-09, 1.20769e-09, 1.43946e-09, 1.7116e-09, 2.03082e-09,
        2.40504e-09, 2.84428e-09, 3.35975e-09, 3.96441e-09, 4.67405e-09, 5.50666e-09,
        6.48371e-09, 7.63025e-09, 8.97582e-09, 1.05549e-08, 1.2408e-08, 1.45829e-08,
        1.71355e-08, 2.01315e-08, 2.3648e-08, 2.77756e-08, 3.26206e-08, 3.83077e-08,
        4.49836e-08, 5.28204e-08, 6.20204e-08, 7.33825e-08, 8.67445e-08, 1.01848e-07,
        1.1958e-07, 1.40399e-07, 1.64843e-07, 1.93544e-07, 2.27245e-07, 2.66817e-07,
        3.13284e-07, 3.67849e-07, 4.31925e-07, 5.07171e-07, 5.95537e-07, 6.99311e-07,
        8.21184e-07, 9.64314e-07, 1.13241e-06, 1.32984e-06, 1.56171e-06, 1.83403e-06,
        2.15388e-06, 2.52954e-06, 2.97075e-06, 3.48895e-06, 4.09757e-06, 4.81236e-06,
        5.65184e-06, 6.63771e-06, 7.79546e-06, 9.15498e-06, 1.07513e-05, 1.26256e-05,
        1.48258e-05, 1.74086e-05, 2.04397e-05, 2.39965e-05, 2.81691e-05, 3.30628e-05,
        3.88005e-05, 4.5525e-05, 5.34027e-05, 6.26265e-05, 7.34195e-05, 8.60397e-05,
        0.000100784, 0.000117992, 0.000138055, 0.000161412, 0.000188566, 0.000220077,
        0.000256575, 0.000298753, 0.000347376, 0.000403276, 0.000467349, 0.000540553,
        0.000623898, 0.000718437, 0.000825262, 0.000945484, 0.00108023, 0.00123062,
        0.00139778, 0.00158281, 0.00178676, 0.0020107, 0.00225561, 0.00252246, 0.00281216,
        0.00312561, 0.00346364, 0.00382703, 0.00421657, 0.00463296, 0.0050769, 0.00554905,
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
        2.26403e-12, 2.30796e-12, 2.35188e-12, 2.39581e-12, 2.43974e-12, 2.48367e-12,
        2.5276e-12, 2.57153e-12, 2.61546e-12, 3.58786e-12, 5.94737e-12, 8.71198e-12,
        1.06836e-11, 1.19051e-11, 1.2684e-11, 1.31516e-11, 1.36192e-11
      };
      tab_x0[CGS] = 0.34255;
      tab_dx[CGS] = 0.05;
      tab_n[CGS] = 17;
      for (int index = 0; index < 17; index++) tab[CGS][index] = v[index];
    end
    begin
      real v [0:16] = '{
        4.26296e-12, 4.26316e-12, 4.26337e-12, 4.26358e-12, 4.26378e-12, 4.26399e-12,
        4.2642e-12, 4.26441e-12, 4.26461e-12, 4.2649e-12, 4.26518e-12, 4.26549e-12,
        4.26582e-12, 4.26617e-12, 4.2666e-12, 4.26702e-12, 4.26743e-12
      };
      tab_x0[CGND] = 0.34255;
      tab_dx[CGND] = 0.05;
      tab_n[CGND] = 17;
      for (int index = 0; index < 17; index++) tab[CGND][index] = v[index];
    end
    begin
      real v [0:77] = '{
        0.000202245, 0.000202245, 0.000202245, 0.000202245, 0.000202244, 0.000202244,
        0.000202244, 0.000202244, 0.000202244, 0.000202244, 0.000202244, 0.000202244,
        0.000202244, 0.000202243, 0.000202242, 0.00020224, 0.000202237, 0.000202231,
        0.00020222, 0.000202201, 0.000202166, 0.000202104, 0.000201992, 0.000201793,
        0.000201437, 0.000200809, 0.000199716, 0.00019786, 0.000194822, 0.000190076,
        0.000183041, 0.000173147, 0.000159875, 0.000142773, 0.000121455, 9.55842e-05,
        6.48702e-05, 2.90576e-05, -1.20765e-05, -5.87261e-05, -0.000111058, -0.000169215,
        -0.000233314, -0.000303453, -0.000379704, -0.000462123, -0.000550746, -0.00064559,
        -0.000746656, -0.00085393, -0.000967383, -0.00108697, -0.00121264, -0.00134433,
        -0.00148196, -0.00162544, -0.00177468, -0.00192958, -0.00209003, -0.00225591,
        -0.00242712, -0.00260352, -0.002785, -0.00297142, -0.00316266, -0.00335858,
        -0.00355905, -0.00376393, -0.00397311, -0.00418643, -0.00440378, -0.00462502,
        -0.00485003, -0.00507867, -0.00531082, -0.00554636, -0.00578517, -0.00602713
      };
      tab_x0[GATE_N1] = 0.02;
      tab_dx[GATE_N1] = 0.02;
      tab_n[GATE_N1] = 78;
      for (int index = 0; index < 78; index++) tab[GATE_N1][index] = v[index];
    end
    begin
      real v [0:79] = '{
        0.000287019, 0.000201913, 0.000125885, 5.86823e-05, 0, -5.0432e-05, -9.30558e-05,
        -0.000128382, -0.000157024, -0.000179395, -0.000196721, -0.000209256, -0.000217461,
        -0.000222399, -0.000224268, -0.000226137, -0.000228007, -0.000229876, -0.000231745,
        -0.000233614, -0.000234177, -0.000234184, -0.000234192, -0.0002342, -0.000234208,
        -0.000234216, -0.000234223, -0.000234231, -0.000234239, -0.000234247, -0.000234255,
        -0.000234262, -0.00023427, -0.000234278, -0.000234286, -0.000234294, -0.000234301,
        -0.000234309, -0.000234317, -0.000234325, -0.000234333, -0.00023434, -0.000234348,
        -0.000234356, -0.000234364, -0.000234372, -0.00023438, -0.000234387, -0.000234395,
        -0.000234403, -0.000234411, -0.000234419, -0.000234426, -0.000234434, -0.000234442,
        -0.00023445, -0.000234458, -0.000234465, -0.000234473, -0.000234481, -0.000234489,
        -0.000234497, -0.000234504, -0.000234512, -0.00023452, -0.000234528, -0.000234536,
        -0.000234543, -0.000234551, -0.000234559, -0.000234567, -0.000234575, -0.000234583,
        -0.00023459, -0.000234598, -0.000234606, -0.000234614, -0.000234614, -0.000234614,
        -0.000234614
      };
      tab_x0[GATE_B6] = -0.08;
      tab_dx[GATE_B6] = 0.02;
      tab_n[GATE_B6] = 80;
      for (int index = 0; index < 80; index++) tab[GATE_B6][index] = v[index];
    end
    begin
      real v [0:139] = '{
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05,
        3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23703e-05, 3.23702e-05, 3.23702e-05,
        3.23702e-05, 3.23702e-05, 3.23702e-05, 3.23702e-05, 3.23702e-05, 3.23702e-05,
        3.23702e-05, 3.23702e-05, 3.23701e-05, 3.23699e-05, 3.23697e-05, 3.23694e-05,
        3.23685e-05, 3.23676e-05, 3.2365e-05, 3.23608e-05, 3.23566e-05, 3.23393e-05,
        3.23204e-05, 3.22799e-05, 3.21994e-05, 3.21188e-05, 3.18378e-05, 3.15271e-05,
        3.09299e-05, 2.99635e-05, 2.89482e-05, 2.67178e-05, 2.44874e-05, 2.10619e-05,
        1.70463e-05, 1.23328e-05, 6.16641e-06, -1.69407e-21, -8.57567e-06, -1.71513e-05,
        -2.75237e-05, -3.86914e-05, -5.09492e-05, -6.48304e-05, -7.90563e-05, -9.57204e-05,
        -0.000112385, -0.000131458, -0.00015093, -0.000172087, -0.000194353, -0.000217604,
        -0.000242619, -0.000267961, -0.000295655, -0.000323348, -0.000353353, -0.000383633,
        -0.00041558, -0.000448339
      };
      tab_x0[GATE_A] = -2.34;
      tab_dx[GATE_A] = 0.02;
      tab_n[GATE_A] = 140;
      for (int index = 0; index < 140; index++) tab[GATE_A][index] = v[index];
    end
    begin
      real v [0:16] = '{
        4.96939e-12, 4.94884e-12, 4.9283e-12, 4.90775e-12, 4.8872e-12, 4.86666e-12,
        4.84611e-12, 4.82556e-12, 4.80502e-12, 4.64193e-12, 4.26473e-12, 3.8322e-12,
        3.53085e-12, 3.35053e-12, 3.24102e-12, 3.18112e-12, 3.12122e-12
      };
      tab_x0[CGX] = 0.34255;
      tab_dx[CGX] = 0.05;
      tab_n[CGX] = 17;
      for (int index = 0; index < 17; index++) tab[CGX][index] = v[index];
    end
    begin
      real v [0:77] = '{
        -3.30018e-10, -3.3018e-10, -3.3018e-10, -3.3018e-10, -3.3018e-10, -3.3018e-10,
        -3.30121e-10, -3.29899e-10, -3.29736e-10, -3.29677e-10, -3.29336e-10, -3.28551e-10,
        -3.27263e-10, -3.2507e-10, -3.21086e-10, -3.14184e-10, -3.01935e-10, -2.79762e-10,
        -2.40334e-10, -1.69595e-10, -4.37563e-11, 1.80829e-10, 5.80723e-10, 1.29257e-09,
        2.55364e-09, 4.77047e-09, 8.61095e-09, 1.50936e-08, 2.56045e-08, 4.1766e-08,
        6.5171e-08, 9.71304e-08, 1.38572e-07, 1.90083e-07, 2.52012e-07, 3.24562e-07,
        4.07851e-07, 5.01942e-07, 6.06861e-07, 7.22604e-07, 8.49142e-07, 9.8642e-07,
        1.13436e-06, 1.29287e-06, 1.46182e-06, 1.64108e-06, 1.8305e-06, 2.02991e-06,
        2.23914e-06, 2.45798e-06, 2.68625e-06, 2.92374e-06, 3.17023e-06, 3.4255e-06,
        3.68933e-06, 3.96149e-06, 4.24177e-06, 4.52991e-06, 4.82571e-06, 5.12892e-06,
        5.43931e-06, 5.75667e-06, 6.08076e-06, 6.41137e-06, 6.74826e-06, 7.09122e-06,
        7.44003e-06, 7.79447e-06, 8.15435e-06, 8.51944e-06, 8.88953e-06, 9.26443e-06,
        9.64394e-06, 1.00278e-05, 1.0416e-05, 1.08081e-05, 1.1204e-05, 1.16036e-05
      };
      tab_x0[SOFT] = 0.02;
      tab_dx[SOFT] = 0.02;
      tab_n[SOFT] = 78;
      for (int index = 0; index < 78; index++) tab[SOFT][index] = v[index];
    end
    begin
      real v [0:16] = '{
        3.23075e-12, 3.19994e-12, 3.16914e-12, 3.13833e-12, 3.10753e-12, 3.07672e-12,
        3.04592e-12, 3.01511e-12, 2.9843e-12, 2.83698e-12, 2.51258e-12, 2.13963e-12,
        1.87421e-12, 1.71003e-12, 1.60604e-12, 1.5449e-12, 1.48376e-12
      };
      tab_x0[CGB] = 0.34255;
      tab_dx[CGB] = 0.05;
      tab_n[CGB] = 17;
      for (int index = 0; index < 17; index++) tab[CGB][index] = v[index];
    end
    begin
      real v [0:16] = '{
        1.08327e-12, 1.08948e-12, 1.09569e-12, 1.1019e-12, 1.10811e-12, 1.11432e-12,
        1.12053e-12, 1.12674e-12, 1.13295e-12, 1.28265e-12, 1.64521e-12, 2.06901e-12,
        2.36884e-12, 2.55135e-12, 2.66434e-12, 2.7281e-12, 2.79185e-12
      };
      tab_x0[CSB] = 0.34255;
      tab_dx[CSB] = 0.05;
      tab_n[CSB] = 17;
      for (int index = 0; index < 17; index++) tab[CSB][index] = v[index];
    end
    begin
      real v [0:16] = '{
        -2.93163e-14, -3.14486e-14, -3.35808e-14, -3.57131e-14, -3.78453e-14, -3.99776e-14,
        -4.21098e-14, -4.42421e-14, -4.63743e-14, -1.01937e-13, -1.08831e-13, 3.31788e-13,
        1.4358e-12, 3.09888e-12, 5.17284e-12, 7.65533e-12, 1.01378e-11
      };
      tab_x0[KSG] = 0.34255;
      tab_dx[KSG] = 0.05;
      tab_n[KSG] = 17;
      for (int index = 0; index < 17; index++) tab[KSG][index] = v[index];
    end
    begin
      real v [0:16] = '{
        5.0467e-17, 1.05489e-14, 2.10473e-14, 3.15457e-14, 4.20441e-14, 5.25425e-14,
        6.30409e-14, 7.35394e-14, 8.40378e-14, 3.52949e-13, 1.03268e-12, 1.87081e-12,
        2.44118e-12, 2.71265e-12, 2.80932e-12, 2.83577e-12, 2.86223e-12
      };
      tab_x0[KSS] = 0.34255;
      tab_dx[KSS] = 0.05;
      tab_n[KSS] = 17;
      for (int index = 0; index < 17; index++) tab[KSS][index] = v[index];
    end
    begin
      real v [0:30] = '{
        0.114872, 0.114326, 0.11378, 0.113234, 0.112688, 0.112142, 0.110716, 0.107584,
        0.104453, 0.101321, 0.0981898, 0.0909878, 0.0833011, 0.0756144, 0.0656306,
        0.0543802, 0.0431298, 0.0298241, 0.0159616, 0.00141688, -0.0144375, -0.0302919,
        -0.0476125, -0.0650436, -0.083528, -0.102353, -0.121882, -0.141412, -0.160941,
        -0.180471, -0.200001
      };
      tab_x0[LEAD] = -0.4;
      tab_dx[LEAD] = 0.02;
      tab_n[LEAD] = 31;
      for (int index = 0; index < 31; index++) tab[LEAD][index] = v[index];
    end
    begin
      real v [0:16] = '{
        5.27587e-12, 5.25075e-12, 5.22563e-12, 5.2005e-12, 5.17538e-12, 5.15026e-12,
        5.12514e-12, 5.10002e-12, 5.0749e-12, 5.0749e-12, 5.10783e-12, 5.15256e-12,
        5.1823e-12, 5.19732e-12, 5.2038e-12, 5.2046e-12, 5.20539e-12
      };
      tab_x0[CBODY] = 0.34255;
      tab_dx[CBODY] = 0.05;
      tab_n[CBODY] = 17;
      for (int index = 0; index < 17; index++) tab[CBODY][index] = v[index];
    end
  endtask
  // TYPICAL END

endmodule
