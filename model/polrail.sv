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
    g_char = 2.04237;
    n1_char = 0.774436;
    beta12 = 0.500087;
    beta09 = 0.666715;
    gm1 = 0.000148599089;
    isrc = 1.93810863e-05;
    isnk = 1.92875702e-05;
    vos_sys = -3.08012702e-05;
    vcm_char = 0.600003;
    kcm = 3.17588563e-06;
    go1 = 7.65204467e-07;
    gdiv = 8.56854912e-06;
    go2 = 3.64088992e-05;
    eta = 0.189193908;
    gds_pass = 0.000456178219;
    gvin_g = 1.22890572e-05;
    gvin_1 = 2.2265691e-10;
    cc = 7.84215916e-13;
    c1 = 1.94745171e-13;
    rc12 = 20176.1856;
    rc09 = 15307.2658;
    rg = 35.8481278;
    rbody = 280.092973;
    first_direct = 0.110648272;
    tau_mirror = 2.2e-09;
    tau_stage = 0;
    cf = 1.47102568e-11;
    cb6 = 1.74794834e-11;
    rb6 = 7980.57897;
    ca = 2.00456313e-12;
    cat = 2.04161797e-12;
    ra = 115721.499;
    co = 5.17891281e-11;
    cg6 = 7.4452101e-13;
    csoft = 7.98103538e-13;
    vin_on = 1.05560007;
    tau_ref = 5.35115035e-08;
    tau_div12 = 4.95295061e-08;
    tau_div09 = 5.12940227e-08;
    tau_force = 3.82068285e-08;
    tau_fbs = 3.68804278e-08;
    tau_sense = 2.0589508e-07;
    kv6 = 0.828572484;
    kva = 0.00878857835;
    cvin_o = 5.18280114e-12;
    cvin_g = 3.26242169e-12;
    begin
      real v [0:219] = '{
        1.12402e-11, 3.61861e-11, 6.54063e-11, 9.94424e-11, 1.39486e-10, 1.86563e-10,
        2.41676e-10, 3.06352e-10, 3.82156e-10, 4.71035e-10, 5.75509e-10, 6.98025e-10,
        8.41523e-10, 1.01003e-09, 1.20783e-09, 1.43969e-09, 1.71158e-09, 2.03064e-09,
        2.40499e-09, 2.84422e-09, 3.35962e-09, 3.96427e-09, 4.67376e-09, 5.50641e-09,
        6.48346e-09, 7.63e-09, 8.97562e-09, 1.05546e-08, 1.24078e-08, 1.45827e-08,
        1.71354e-08, 2.01314e-08, 2.36479e-08, 2.77755e-08, 3.26204e-08, 3.83076e-08,
        4.49835e-08, 5.28204e-08, 6.20203e-08, 7.33844e-08, 8.67444e-08, 1.01848e-07,
        1.1958e-07, 1.40399e-07, 1.64843e-07, 1.93544e-07, 2.27245e-07, 2.66817e-07,
        3.13284e-07, 3.67849e-07, 4.31925e-07, 5.07171e-07, 5.95536e-07, 6.99311e-07,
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
        4.22776e-12, 4.22802e-12, 4.22828e-12, 4.22854e-12, 4.2288e-12, 4.22906e-12,
        4.22932e-12, 4.22958e-12, 4.22984e-12, 4.23018e-12, 4.23054e-12, 4.23096e-12,
        4.23137e-12, 4.2318e-12, 4.23224e-12, 4.2328e-12, 4.23336e-12
      };
      tab_x0[CGND] = 0.34254;
      tab_dx[CGND] = 0.05;
      tab_n[CGND] = 17;
      for (int index = 0; index < 17; index++) tab[CGND][index] = v[index];
    end
    begin
      real v [0:77] = '{
        0.000201801, 0.000201801, 0.000201801, 0.000201801, 0.000201801, 0.000201801,
        0.000201801, 0.000201801, 0.000201801, 0.000201801, 0.000201801, 0.0002018,
        0.0002018, 0.000201799, 0.000201798, 0.000201796, 0.000201793, 0.000201787,
        0.000201776, 0.000201757, 0.000201722, 0.00020166, 0.000201548, 0.000201349,
        0.000200993, 0.000200365, 0.000199271, 0.000197414, 0.000194375, 0.000189627,
        0.000182591, 0.000172695, 0.000159421, 0.000142318, 0.000120998, 9.51253e-05,
        6.44091e-05, 2.85941e-05, -1.25427e-05, -5.91952e-05, -0.000111531, -0.000169691,
        -0.000233794, -0.000303936, -0.000380191, -0.000462614, -0.000551241, -0.000646089,
        -0.000747158, -0.000854436, -0.000967892, -0.00108748, -0.00121316, -0.00134485,
        -0.00148248, -0.00162596, -0.0017752, -0.0019301, -0.00209055, -0.00225644,
        -0.00242764, -0.00260405, -0.00278553, -0.00297195, -0.00316318, -0.0033591,
        -0.00355956, -0.00376445, -0.00397362, -0.00418694, -0.00440429, -0.00462553,
        -0.00485053, -0.00507917, -0.00531132, -0.00554686, -0.00578566, -0.00602762
      };
      tab_x0[GATE_N1] = 0.02;
      tab_dx[GATE_N1] = 0.02;
      tab_n[GATE_N1] = 78;
      for (int index = 0; index < 78; index++) tab[GATE_N1][index] = v[index];
    end
    begin
      real v [0:95] = '{
        0.000357531, 0.000309258, 0.00026306, 0.000219027, 0.000177131, 0.000137402,
        9.98205e-05, 6.4404e-05, 3.11458e-05, 0, -2.89148e-05, -5.57375e-05, -8.04391e-05,
        -0.000103019, -0.000123535, -0.000142041, -0.000158462, -0.000172898, -0.000185461,
        -0.000196187, -0.000205313, -0.000212644, -0.000218156, -0.000222467, -0.000226779,
        -0.000227559, -0.000227739, -0.00022792, -0.000228101, -0.000228281, -0.000228462,
        -0.000228642, -0.000228823, -0.000229004, -0.000229184, -0.000229365, -0.000229546,
        -0.000229726, -0.000229907, -0.000230087, -0.000230268, -0.000230449, -0.000230629,
        -0.00023081, -0.00023099, -0.000231171, -0.000231352, -0.000231532, -0.000231713,
        -0.000231893, -0.000232074, -0.000232255, -0.000232435, -0.000232616, -0.000232797,
        -0.000232977, -0.000233158, -0.000233338, -0.000233519, -0.0002337, -0.00023388,
        -0.000234061, -0.000234241, -0.000234314, -0.000234314, -0.000234314, -0.000234314,
        -0.000234314, -0.000234314, -0.000234314, -0.000234314, -0.000234314, -0.000234314,
        -0.000234314, -0.000234314, -0.000234314, -0.000234314, -0.000234314, -0.000234314,
        -0.000234314, -0.000234314, -0.000234314, -0.000234314, -0.000234314, -0.000234314,
        -0.000234314, -0.000234314, -0.000234314, -0.000234314, -0.000234314, -0.000234314,
        -0.000234314, -0.000234314, -0.000234314, -0.000234314, -0.000234314
      };
      tab_x0[GATE_B6] = -0.18;
      tab_dx[GATE_B6] = 0.02;
      tab_n[GATE_B6] = 96;
      for (int index = 0; index < 96; index++) tab[GATE_B6][index] = v[index];
    end
    begin
      real v [0:139] = '{
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05, 3.25186e-05,
        3.25185e-05, 3.25185e-05, 3.25185e-05, 3.25183e-05, 3.25181e-05, 3.25177e-05,
        3.25168e-05, 3.25159e-05, 3.25133e-05, 3.2509e-05, 3.25047e-05, 3.24873e-05,
        3.2468e-05, 3.24275e-05, 3.23457e-05, 3.22638e-05, 3.19806e-05, 3.16656e-05,
        3.10652e-05, 3.0089e-05, 2.90683e-05, 2.68228e-05, 2.45772e-05, 2.11382e-05,
        1.71041e-05, 1.23737e-05, 6.18687e-06, -1.69407e-21, -8.59719e-06, -1.71944e-05,
        -2.75909e-05, -3.87806e-05, -5.1065e-05, -6.49682e-05, -7.92227e-05, -9.59085e-05,
        -0.000112594, -0.000131697, -0.00015119, -0.000172378, -0.000194665, -0.000217946,
        -0.000242981, -0.000268354, -0.000296066, -0.000323778, -0.000353813, -0.00038411,
        -0.000416087, -0.000448862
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
        -2.10276e-10, -2.10276e-10, -2.10276e-10, -2.10276e-10, -2.10276e-10, -2.10276e-10,
        -2.10214e-10, -2.10054e-10, -2.09992e-10, -2.09709e-10, -2.09265e-10, -2.08635e-10,
        -2.07401e-10, -2.05415e-10, -2.01503e-10, -1.94396e-10, -1.82056e-10, -1.59735e-10,
        -1.20213e-10, -4.97192e-11, 7.59802e-11, 3.00713e-10, 7.01316e-10, 1.41372e-09,
        2.67525e-09, 4.8937e-09, 8.73681e-09, 1.52224e-08, 2.57374e-08, 4.19031e-08,
        6.53114e-08, 9.72733e-08, 1.38716e-07, 1.90228e-07, 2.52158e-07, 3.24708e-07,
        4.07997e-07, 5.02088e-07, 6.07007e-07, 7.2275e-07, 8.49288e-07, 9.86566e-07,
        1.13451e-06, 1.29301e-06, 1.46196e-06, 1.64122e-06, 1.83064e-06, 2.03005e-06,
        2.23928e-06, 2.45813e-06, 2.6864e-06, 2.92388e-06, 3.17037e-06, 3.42564e-06,
        3.68947e-06, 3.96163e-06, 4.2419e-06, 4.53005e-06, 4.82584e-06, 5.12905e-06,
        5.43945e-06, 5.75681e-06, 6.0809e-06, 6.4115e-06, 6.74839e-06, 7.09135e-06,
        7.44016e-06, 7.79461e-06, 8.15448e-06, 8.51957e-06, 8.88966e-06, 9.26456e-06,
        9.64407e-06, 1.0028e-05, 1.04161e-05, 1.08082e-05, 1.12042e-05, 1.16037e-05
      };
      tab_x0[SOFT] = 0.02;
      tab_dx[SOFT] = 0.02;
      tab_n[SOFT] = 78;
      for (int index = 0; index < 78; index++) tab[SOFT][index] = v[index];
    end
    begin
      real v [0:16] = '{
        3.23076e-12, 3.19996e-12, 3.16915e-12, 3.13835e-12, 3.10754e-12, 3.07674e-12,
        3.04593e-12, 3.01513e-12, 2.98432e-12, 2.83702e-12, 2.51266e-12, 2.1397e-12,
        1.87425e-12, 1.71005e-12, 1.60605e-12, 1.54491e-12, 1.48376e-12
      };
      tab_x0[CGB] = 0.34254;
      tab_dx[CGB] = 0.05;
      tab_n[CGB] = 17;
      for (int index = 0; index < 17; index++) tab[CGB][index] = v[index];
    end
    begin
      real v [0:16] = '{
        1.08327e-12, 1.08948e-12, 1.09569e-12, 1.1019e-12, 1.1081e-12, 1.11431e-12,
        1.12052e-12, 1.12673e-12, 1.13293e-12, 1.2826e-12, 1.64511e-12, 2.06893e-12,
        2.36879e-12, 2.55132e-12, 2.66433e-12, 2.72809e-12, 2.79185e-12
      };
      tab_x0[CSB] = 0.34254;
      tab_dx[CSB] = 0.05;
      tab_n[CSB] = 17;
      for (int index = 0; index < 17; index++) tab[CSB][index] = v[index];
    end
    begin
      real v [0:16] = '{
        -2.93163e-14, -3.14473e-14, -3.35783e-14, -3.57093e-14, -3.78403e-14, -3.99712e-14,
        -4.21022e-14, -4.42332e-14, -4.63642e-14, -1.01895e-13, -1.08738e-13, 3.31943e-13,
        1.43597e-12, 3.09981e-12, 5.17475e-12, 7.65783e-12, 1.01409e-11
      };
      tab_x0[KSG] = 0.34254;
      tab_dx[KSG] = 0.05;
      tab_n[KSG] = 17;
      for (int index = 0; index < 17; index++) tab[KSG][index] = v[index];
    end
    begin
      real v [0:16] = '{
        3.45517e-17, 1.05314e-14, 2.10282e-14, 3.1525e-14, 4.20218e-14, 5.25187e-14,
        6.30155e-14, 7.35123e-14, 8.40091e-14, 3.52845e-13, 1.03246e-12, 1.87049e-12,
        2.44098e-12, 2.71189e-12, 2.80869e-12, 2.83414e-12, 2.85959e-12
      };
      tab_x0[KSS] = 0.34254;
      tab_dx[KSS] = 0.05;
      tab_n[KSS] = 17;
      for (int index = 0; index < 17; index++) tab[KSS][index] = v[index];
    end
    begin
      real v [0:30] = '{
        0.114586, 0.114051, 0.113517, 0.112982, 0.112447, 0.111912, 0.110528, 0.107414,
        0.104299, 0.101185, 0.09807, 0.0909159, 0.0832458, 0.0755757, 0.0656138, 0.0543739,
        0.043134, 0.029833, 0.0159763, 0.00143074, -0.0144195, -0.0302696, -0.0475968,
        -0.0650259, -0.0835184, -0.10235, -0.12188, -0.14141, -0.16094, -0.18047, -0.2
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
      tab_x0[CBODY] = 0.34254;
      tab_dx[CBODY] = 0.05;
      tab_n[CBODY] = 17;
      for (int index = 0; index < 17; index++) tab[CBODY][index] = v[index];
    end
  endtask
  // TYPICAL END

endmodule
