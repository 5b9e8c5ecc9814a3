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
    vout_char = 1.19984;
    g_char = 2.04238;
    n1_char = 0.774066;
    beta12 = 0.500077;
    beta09 = 0.666709;
    gm1 = 0.000148076322;
    isrc = 1.9287222e-05;
    isnk = 1.91929883e-05;
    vos_sys = -3.63160544e-05;
    vcm_char = 0.599993;
    kcm = 3.12187407e-06;
    go1 = 7.63351543e-07;
    gdiv = 8.56872416e-06;
    go2 = 3.62559862e-05;
    eta = 0.189193295;
    gds_pass = 0.000456159479;
    gvin_g = 1.20497117e-05;
    gvin_1 = 1.10290077e-10;
    cc = 7.86510784e-13;
    c1 = 1.97699087e-13;
    rc12 = 20148.1776;
    rc09 = 15279.3177;
    rg = 35.8480846;
    rbody = 280.093132;
    first_direct = 0.126860117;
    tau_mirror = 2.5e-09;
    tau_stage = 0;
    cf = 1.47277846e-11;
    cb6 = 1.75681363e-11;
    rb6 = 7999.11716;
    ca = 2.00534882e-12;
    cat = 2.06723873e-12;
    ra = 115770.317;
    co = 5.18134682e-11;
    cg6 = 7.47152329e-13;
    csoft = 8.08438301e-13;
    vin_on = 1.23268178;
    tau_ref = 5.3225179e-08;
    tau_div12 = 5.10236098e-08;
    tau_div09 = 5.10236098e-08;
    tau_force = 3.80011674e-08;
    tau_fbs = 3.820188e-08;
    tau_sense = 2.0589508e-07;
    kv6 = 0.829076654;
    kva = 0.00823461677;
    cvin_o = 5.17399988e-12;
    cvin_g = 3.17722604e-12;
    begin
      real v [0:219] = '{
        1.12668e-11, 3.61687e-11, 6.52922e-11, 9.93915e-11, 1.39495e-10, 1.86564e-10,
        2.41778e-10, 3.06438e-10, 3.82249e-10, 4.71206e-10, 5.75549e-10, 6.97942e-10,
        8.41591e-10, 1.01009e-09, 1.20753e-09, 1.43939e-09, 1.71142e-09, 2.03036e-09,
        2.40474e-09, 2.844e-09, 3.35923e-09, 3.96382e-09, 4.67349e-09, 5.50618e-09,
        6.48316e-09, 7.62949e-09, 8.9749e-09, 1.0554e-08, 1.2407e-08, 1.45819e-08,
        1.71343e-08, 2.01301e-08, 2.36464e-08, 2.77737e-08, 3.26184e-08, 3.83051e-08,
        4.49807e-08, 5.28171e-08, 6.20164e-08, 7.338e-08, 8.67391e-08, 1.01841e-07,
        1.19572e-07, 1.4039e-07, 1.64832e-07, 1.93532e-07, 2.2723e-07, 2.668e-07,
        3.13264e-07, 3.67826e-07, 4.31898e-07, 5.07139e-07, 5.95499e-07, 6.99267e-07,
        8.21132e-07, 9.64253e-07, 1.13234e-06, 1.32975e-06, 1.56161e-06, 1.83392e-06,
        2.15375e-06, 2.52938e-06, 2.97057e-06, 3.48873e-06, 4.09731e-06, 4.81206e-06,
        5.65148e-06, 6.6373e-06, 7.79497e-06, 9.15441e-06, 1.07506e-05, 1.26248e-05,
        1.48249e-05, 1.74075e-05, 2.04385e-05, 2.3995e-05, 2.81674e-05, 3.30608e-05,
        3.87981e-05, 4.55222e-05, 5.33995e-05, 6.26226e-05, 7.3415e-05, 8.60345e-05,
        0.000100778, 0.000117985, 0.000138046, 0.000161403, 0.000188555, 0.000220064,
        0.00025656, 0.000298736, 0.000347356, 0.000403253, 0.000467324, 0.000540524,
        0.000623864, 0.000718399, 0.000825219, 0.000945436, 0.00108018, 0.00123056,
        0.00139772, 0.00158273, 0.00178668, 0.00201061, 0.00225551, 0.00252235, 0.00281205,
        0.00312549, 0.0034635, 0.00382689, 0.00421642, 0.0046328, 0.00507673, 0.00554887,
        0.00604984, 0.00658024, 0.00714066, 0.00773163, 0.00835369, 0.00900735, 0.0096931,
        0.0104114, 0.0111627, 0.0119475, 0.0127661, 0.0136191, 0.0145067, 0.0154293,
        0.0163874, 0.0173813, 0.0184113, 0.0194777, 0.020581, 0.0217213, 0.022899,
        0.0241144, 0.0253678, 0.0266594, 0.0279895, 0.0293584, 0.0307662, 0.0322133,
        0.0336998, 0.035226, 0.036792, 0.0383981, 0.0400445, 0.0417313, 0.0434587,
        0.0452269, 0.047036, 0.0488862, 0.0507776, 0.0527104, 0.0546847, 0.0567005,
        0.0587581, 0.0608575, 0.0629989, 0.0651822, 0.0674076, 0.0696752, 0.0719851,
        0.0743372, 0.0767317, 0.0791686, 0.0816479, 0.0841698, 0.0867341, 0.089341,
        0.0919905, 0.0946825, 0.0974171, 0.100194, 0.103014, 0.105876, 0.108781, 0.111729,
        0.114719, 0.117751, 0.120826, 0.123943, 0.127103, 0.130304, 0.133549, 0.136835,
        0.140163, 0.143533, 0.146946, 0.1504, 0.153896, 0.157433, 0.161013, 0.164633,
        0.168295, 0.171999, 0.175743, 0.179529, 0.183356, 0.187223, 0.191131, 0.19508,
        0.199069, 0.203088, 0.207147, 0.211257, 0.215406, 0.219596, 0.223824, 0.228092,
        0.2324, 0.236746, 0.241131, 0.245555, 0.250018, 0.254519, 0.259058, 0.263635
      };
      tab_x0[PASS] = 0.345;
      tab_dx[PASS] = 0.005;
      tab_n[PASS] = 220;
      for (int index = 0; index < 220; index++) tab[PASS][index] = v[index];
    end
    begin
      real v [0:16] = '{
        2.26401e-12, 2.30793e-12, 2.35184e-12, 2.39576e-12, 2.43968e-12, 2.48359e-12,
        2.52751e-12, 2.57143e-12, 2.61535e-12, 3.58746e-12, 5.9467e-12, 8.71141e-12,
        1.06832e-11, 1.19049e-11, 1.26839e-11, 1.31515e-11, 1.36191e-11
      };
      tab_x0[CGS] = 0.34254;
      tab_dx[CGS] = 0.05;
      tab_n[CGS] = 17;
      for (int index = 0; index < 17; index++) tab[CGS][index] = v[index];
    end
    begin
      real v [0:16] = '{
        4.25825e-12, 4.25849e-12, 4.25872e-12, 4.25896e-12, 4.2592e-12, 4.25943e-12,
        4.25967e-12, 4.25991e-12, 4.26014e-12, 4.26046e-12, 4.2608e-12, 4.26115e-12,
        4.26154e-12, 4.26193e-12, 4.26231e-12, 4.26282e-12, 4.26333e-12
      };
      tab_x0[CGND] = 0.34254;
      tab_dx[CGND] = 0.05;
      tab_n[CGND] = 17;
      for (int index = 0; index < 17; index++) tab[CGND][index] = v[index];
    end
    begin
      real v [0:77] = '{
        0.00020101, 0.00020101, 0.00020101, 0.00020101, 0.00020101, 0.00020101, 0.00020101,
        0.00020101, 0.00020101, 0.00020101, 0.00020101, 0.00020101, 0.00020101,
        0.000201009, 0.000201008, 0.000201006, 0.000201003, 0.000200997, 0.000200986,
        0.000200966, 0.000200932, 0.000200869, 0.000200758, 0.000200558, 0.000200202,
        0.000199573, 0.000198478, 0.000196619, 0.000193578, 0.000188828, 0.00018179,
        0.000171892, 0.000158616, 0.000141512, 0.000120192, 9.43195e-05, 6.36039e-05,
        2.77898e-05, -1.33455e-05, -5.99962e-05, -0.000112329, -0.000170487, -0.000234587,
        -0.000304725, -0.000380977, -0.000463397, -0.000552019, -0.000646863, -0.000747929,
        -0.000855203, -0.000968656, -0.00108825, -0.00121392, -0.0013456, -0.00148323,
        -0.00162671, -0.00177595, -0.00193085, -0.00209129, -0.00225718, -0.00242839,
        -0.00260479, -0.00278627, -0.00297269, -0.00316392, -0.00335984, -0.00356031,
        -0.00376519, -0.00397437, -0.00418769, -0.00440504, -0.00462628, -0.00485129,
        -0.00507993, -0.00531208, -0.00554762, -0.00578642, -0.00602838
      };
      tab_x0[GATE_N1] = 0.02;
      tab_dx[GATE_N1] = 0.02;
      tab_n[GATE_N1] = 78;
      for (int index = 0; index < 78; index++) tab[GATE_N1][index] = v[index];
    end
    begin
      real v [0:95] = '{
        0.00035692, 0.000308723, 0.000262593, 0.000218623, 0.000176797, 0.000137133,
        9.96187e-05, 6.42697e-05, 3.10792e-05, 0, -2.88481e-05, -5.56036e-05, -8.02383e-05,
        -0.000102753, -0.000123211, -0.000141639, -0.000158021, -0.000172388, -0.000184889,
        -0.000195572, -0.000204706, -0.000211839, -0.00021748, -0.00022151, -0.00022554,
        -0.000227452, -0.000227595, -0.000227738, -0.000227881, -0.000228024, -0.000228167,
        -0.000228309, -0.000228452, -0.000228595, -0.000228738, -0.000228881, -0.000229024,
        -0.000229167, -0.000229309, -0.000229452, -0.000229595, -0.000229738, -0.000229881,
        -0.000230024, -0.000230166, -0.000230309, -0.000230452, -0.000230595, -0.000230738,
        -0.000230881, -0.000231023, -0.000231166, -0.000231309, -0.000231452, -0.000231595,
        -0.000231738, -0.000231881, -0.000232023, -0.000232166, -0.000232309, -0.000232452,
        -0.000232595, -0.000232738, -0.00023288, -0.000233023, -0.000233166, -0.000233309,
        -0.00023338, -0.00023338, -0.00023338, -0.00023338, -0.00023338, -0.00023338,
        -0.00023338, -0.00023338, -0.00023338, -0.00023338, -0.00023338, -0.00023338,
        -0.00023338, -0.00023338, -0.00023338, -0.00023338, -0.00023338, -0.00023338,
        -0.00023338, -0.00023338, -0.00023338, -0.00023338, -0.00023338, -0.00023338,
        -0.00023338, -0.00023338, -0.00023338, -0.00023338, -0.00023338
      };
      tab_x0[GATE_B6] = -0.18;
      tab_dx[GATE_B6] = 0.02;
      tab_n[GATE_B6] = 96;
      for (int index = 0; index < 96; index++) tab[GATE_B6][index] = v[index];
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
        1.70463e-05, 1.23328e-05, 6.16641e-06, 1.69407e-21, -8.57567e-06, -1.71513e-05,
        -2.75237e-05, -3.86914e-05, -5.09492e-05, -6.48303e-05, -7.90563e-05, -9.57204e-05,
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
        4.96941e-12, 4.94886e-12, 4.92831e-12, 4.90777e-12, 4.88722e-12, 4.86667e-12,
        4.84612e-12, 4.82558e-12, 4.80503e-12, 4.64199e-12, 4.26483e-12, 3.83228e-12,
        3.5309e-12, 3.35056e-12, 3.24116e-12, 3.18123e-12, 3.1213e-12
      };
      tab_x0[CGX] = 0.34254;
      tab_dx[CGX] = 0.05;
      tab_n[CGX] = 17;
      for (int index = 0; index < 17; index++) tab[CGX][index] = v[index];
    end
    begin
      real v [0:77] = '{
        -3.30024e-10, -3.3018e-10, -3.3018e-10, -3.30114e-10, -3.29958e-10, -3.30024e-10,
        -3.3018e-10, -3.30114e-10, -3.29892e-10, -3.2967e-10, -3.29317e-10, -3.28519e-10,
        -3.27277e-10, -3.25195e-10, -3.2114e-10, -3.14181e-10, -3.01973e-10, -2.79706e-10,
        -2.39908e-10, -1.69379e-10, -4.34799e-11, 1.81558e-10, 5.82419e-10, 1.29554e-09,
        2.55848e-09, 4.77951e-09, 8.6261e-09, 1.51169e-08, 2.56387e-08, 4.18111e-08,
        6.52249e-08, 9.71904e-08, 1.38636e-07, 1.90149e-07, 2.52079e-07, 3.2463e-07,
        4.0792e-07, 5.0201e-07, 6.06929e-07, 7.22673e-07, 8.4921e-07, 9.86488e-07,
        1.13443e-06, 1.29293e-06, 1.46188e-06, 1.64114e-06, 1.83056e-06, 2.02997e-06,
        2.2392e-06, 2.45804e-06, 2.68631e-06, 2.9238e-06, 3.17028e-06, 3.42555e-06,
        3.68938e-06, 3.96155e-06, 4.24182e-06, 4.52996e-06, 4.82575e-06, 5.12896e-06,
        5.43936e-06, 5.75671e-06, 6.0808e-06, 6.41141e-06, 6.7483e-06, 7.09125e-06,
        7.44006e-06, 7.79451e-06, 8.15438e-06, 8.51947e-06, 8.88956e-06, 9.26446e-06,
        9.64396e-06, 1.00279e-05, 1.0416e-05, 1.08081e-05, 1.1204e-05, 1.16036e-05
      };
      tab_x0[SOFT] = 0.02;
      tab_dx[SOFT] = 0.02;
      tab_n[SOFT] = 78;
      for (int index = 0; index < 78; index++) tab[SOFT][index] = v[index];
    end
    begin
      real v [0:16] = '{
        3.23075e-12, 3.19994e-12, 3.16914e-12, 3.13834e-12, 3.10753e-12, 3.07673e-12,
        3.04593e-12, 3.01512e-12, 2.98432e-12, 2.83704e-12, 2.51267e-12, 2.13969e-12,
        1.87425e-12, 1.71005e-12, 1.60605e-12, 1.54491e-12, 1.48377e-12
      };
      tab_x0[CGB] = 0.34254;
      tab_dx[CGB] = 0.05;
      tab_n[CGB] = 17;
      for (int index = 0; index < 17; index++) tab[CGB][index] = v[index];
    end
    begin
      real v [0:16] = '{
        1.08327e-12, 1.08948e-12, 1.09569e-12, 1.10189e-12, 1.1081e-12, 1.11431e-12,
        1.12052e-12, 1.12672e-12, 1.13293e-12, 1.28259e-12, 1.6451e-12, 2.06892e-12,
        2.36878e-12, 2.55131e-12, 2.66432e-12, 2.72808e-12, 2.79183e-12
      };
      tab_x0[CSB] = 0.34254;
      tab_dx[CSB] = 0.05;
      tab_n[CSB] = 17;
      for (int index = 0; index < 17; index++) tab[CSB][index] = v[index];
    end
    begin
      real v [0:16] = '{
        -2.93163e-14, -3.14488e-14, -3.35812e-14, -3.57136e-14, -3.7846e-14, -3.99784e-14,
        -4.21109e-14, -4.42433e-14, -4.63757e-14, -1.01895e-13, -1.08772e-13, 3.31894e-13,
        1.4359e-12, 3.09992e-12, 5.17461e-12, 7.65767e-12, 1.01407e-11
      };
      tab_x0[KSG] = 0.34254;
      tab_dx[KSG] = 0.05;
      tab_n[KSG] = 17;
      for (int index = 0; index < 17; index++) tab[KSG][index] = v[index];
    end
    begin
      real v [0:16] = '{
        4.88756e-17, 1.05435e-14, 2.10381e-14, 3.15326e-14, 4.20272e-14, 5.25218e-14,
        6.30164e-14, 7.3511e-14, 8.40056e-14, 3.52823e-13, 1.03243e-12, 1.87056e-12,
        2.4409e-12, 2.71157e-12, 2.80879e-12, 2.83481e-12, 2.86082e-12
      };
      tab_x0[KSS] = 0.34254;
      tab_dx[KSS] = 0.05;
      tab_n[KSS] = 17;
      for (int index = 0; index < 17; index++) tab[KSS][index] = v[index];
    end
    begin
      real v [0:30] = '{
        0.114395, 0.113863, 0.113331, 0.112799, 0.112267, 0.111735, 0.11038, 0.107275,
        0.104171, 0.101066, 0.0979611, 0.09085, 0.0831937, 0.0755374, 0.065597, 0.0543673,
        0.0431377, 0.0298421, 0.0159915, 0.00144549, -0.0143998, -0.0302451, -0.0475792,
        -0.065006, -0.0835078, -0.102347, -0.121878, -0.141409, -0.160939, -0.18047,
        -0.200001
      };
      tab_x0[LEAD] = -0.4;
      tab_dx[LEAD] = 0.02;
      tab_n[LEAD] = 31;
      for (int index = 0; index < 31; index++) tab[LEAD][index] = v[index];
    end
    begin
      real v [0:16] = '{
        5.27585e-12, 5.25073e-12, 5.22561e-12, 5.20049e-12, 5.17538e-12, 5.15026e-12,
        5.12514e-12, 5.10002e-12, 5.0749e-12, 5.0749e-12, 5.10781e-12, 5.15255e-12,
        5.18229e-12, 5.1973e-12, 5.20379e-12, 5.20459e-12, 5.20539e-12
      };
      tab_x0[CBODY] = 0.34254;
      tab_dx[CBODY] = 0.05;
      tab_n[CBODY] = 17;
      for (int index = 0; index < 17; index++) tab[CBODY][index] = v[index];
    end
  endtask
  // TYPICAL END

endmodule
