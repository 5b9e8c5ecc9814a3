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
  localparam int TABLES = 8, POINTS = 512;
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
  // against b6 and a; soft-start charge current against n1
  real tab [0:TABLES-1][0:POINTS-1];
  real tab_x0 [0:TABLES-1];
  real tab_dx [0:TABLES-1];
  int  tab_n [0:TABLES-1];

  // states
  real imirror, ifirst, v1, vcc, vg, vgi, db6, da, vp, fb, vsoft;
  real vout_state, sense_state;
  int  link;
  bit  started;

  assign vout = vout_state;
  assign sense = sense_state;

  real u;
  int k;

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
    if (step_ns <= 0.0 || rg <= 0.0 || csoft <= 0.0 || vin_on <= 0.0 || tau_ref <= 0.0 || tau_force <= 0.0 ||
        tau_div <= 0.0 || tau_fbs <= 0.0 || tau_sense <= 0.0 || t_bbm_ns <= 0.0)
      $fatal(1, "polrail_model: a time constant, rg, csoft or vin_on is missing");
    imirror = 0.0; ifirst = 0.0; v1 = 0.0; vcc = 0.0; vg = 0.0; vgi = 0.0;
    db6 = 0.0; da = 0.0; vp = 0.0; fb = 0.0; vsoft = 0.0;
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

  real dt, supply, dvin, vin_last, vplus, e, istage, i1, ib, igate;
  real vgs, vgs_body, ipass, gmp, cgs_now, cgx_now, cgnd_now, k6, ka, tau6, taua, grg;
  real m11, m12, m21, m22, m23, m32, m33, r1, r2, r3, dvg, dvgi, dvout, db6_step;

  initial begin
    #0;
    vin_last = vin - vss;
    db6_step = 0.0;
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

      // soft start, charged while xm7 conducts; reference filter and (+) input
      vsoft = started ? vsoft + dt * lookup(SOFT, v1) / csoft : 0.0;
      vsoft = vsoft < supply ? vsoft : supply;
      vp = link == NORMAL ? vp + dt * (vref - vss - vp) / tau_ref : link == TEST ? vp + dt * (\force - vss - vp) / tau_force : vp;
      vplus = vp < vsoft ? vp : vsoft;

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

      // follower with body effect, behind its gate resistance
      vgs = vgi - vout_state;
      vgs_body = vgs + eta * (vout_char - vout_state);
      ipass = lookup(PASS, vgs_body) + gds_pass * (supply - vdd_char);
      gmp = ipass > 0.0 ? slope(PASS, vgs_body) : 0.0;
      ipass = ipass > 0.0 ? ipass : 0.0;
      cgs_now = lookup(CGS, vgs);
      cgx_now = lookup(CGX, vgs);
      cgnd_now = lookup(CGND, vg - vout_state);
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
      r2 = grg * (vg - vgi);
      m32 = -cgs_now - dt * gmp;
      m33 = co + cf * (1.0 - k6) + ca * (1.0 - ka) + cgs_now + dt * gmp * (1.0 + eta);
      r3 = dt * (ipass - gdiv * vout_state - iload - cf * db6 / tau6 - ca * da / taua) + cvin_o * dvin;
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
    vout_char = 1.1998;
    g_char = 2.04234;
    n1_char = 0.771574;
    beta = 0.50008;
    gm1 = 0.00014794179;
    isrc = 1.92638259e-05;
    isnk = 1.91674134e-05;
    vos_sys = -2.31276749e-05;
    vcm_char = 0.599985;
    kcm = 1.18795694e-06;
    go1 = 7.63065184e-07;
    gdiv = 8.56865488e-06;
    go2 = 3.57324741e-05;
    eta = 0.189195743;
    gds_pass = 0.000456234434;
    gvin_g = 8.70493945e-06;
    gvin_1 = -1.3980573e-10;
    cc = 7.87056662e-13;
    rc = 20111.6747;
    c1 = 1.94867721e-13;
    rg = 44.8507579;
    first_direct = 0.462701799;
    tau_mirror = 5.8e-09;
    tau_stage = 5e-10;
    cf = 1.45118015e-11;
    cb6 = 1.74553986e-11;
    rb6 = 51630.2373;
    ca = 2.00843757e-12;
    cat = 2.06549594e-12;
    ra = 115730.083;
    co = 5.20129935e-11;
    cg6 = 7.47111508e-13;
    csoft = 8.08407831e-13;
    vin_on = 1.19296751;
    tau_ref = 5.20701076e-08;
    tau_div = 4.99851762e-08;
    tau_force = 3.72188245e-08;
    tau_fbs = 3.75715382e-08;
    tau_sense = 2.05890966e-07;
    kv6 = 0.31879298;
    kva = 0.24675192;
    cvin_o = 4.79680266e-12;
    cvin_g = 1.71425789e-12;
    begin
      real v [0:219] = '{
        1.12884e-11, 3.61271e-11, 6.5266e-11, 9.94818e-11, 1.39597e-10, 1.86636e-10,
        2.41783e-10, 3.06464e-10, 3.82346e-10, 4.71355e-10, 5.75732e-10, 6.98168e-10,
        8.41834e-10, 1.01031e-09, 1.2079e-09, 1.43983e-09, 1.71189e-09, 2.03099e-09,
        2.40548e-09, 2.84478e-09, 3.36023e-09, 3.96506e-09, 4.67476e-09, 5.50761e-09,
        6.48481e-09, 7.63161e-09, 8.97743e-09, 1.05567e-08, 1.24102e-08, 1.45855e-08,
        1.71386e-08, 2.01352e-08, 2.36525e-08, 2.77809e-08, 3.26267e-08, 3.83149e-08,
        4.49922e-08, 5.28306e-08, 6.20323e-08, 7.33986e-08, 8.67611e-08, 1.01867e-07,
        1.19602e-07, 1.40425e-07, 1.64874e-07, 1.93581e-07, 2.27288e-07, 2.66867e-07,
        3.13343e-07, 3.67919e-07, 4.32007e-07, 5.07267e-07, 5.95649e-07, 6.99443e-07,
        8.21339e-07, 9.64496e-07, 1.13263e-06, 1.33009e-06, 1.562e-06, 1.83438e-06,
        2.15429e-06, 2.53001e-06, 2.97131e-06, 3.4896e-06, 4.09833e-06, 4.81326e-06,
        5.65289e-06, 6.63895e-06, 7.79691e-06, 9.15668e-06, 1.07533e-05, 1.26279e-05,
        1.48286e-05, 1.74118e-05, 2.04435e-05, 2.40009e-05, 2.81743e-05, 3.30689e-05,
        3.88076e-05, 4.55334e-05, 5.34125e-05, 6.26379e-05, 7.34328e-05, 8.60553e-05,
        0.000100802, 0.000118014, 0.000138079, 0.000161441, 0.000188599, 0.000220116,
        0.000256619, 0.000298804, 0.000347435, 0.000403344, 0.000467427, 0.000540642,
        0.000623998, 0.000718551, 0.00082539, 0.000945628, 0.00108039, 0.0012308,
        0.00139798, 0.00158303, 0.00178701, 0.00201096, 0.0022559, 0.00252277, 0.0028125,
        0.00312598, 0.00346403, 0.00382746, 0.00421702, 0.00463345, 0.00507742, 0.0055496,
        0.00605061, 0.00658106, 0.00714152, 0.00773254, 0.00835465, 0.00900836, 0.00969415,
        0.0104125, 0.0111639, 0.0119487, 0.0127674, 0.0136204, 0.014508, 0.0154307,
        0.0163889, 0.0173828, 0.0184128, 0.0194794, 0.0205826, 0.021723, 0.0229008,
        0.0241163, 0.0253697, 0.0266614, 0.0279915, 0.0293605, 0.0307684, 0.0322155,
        0.033702, 0.0352283, 0.0367944, 0.0384005, 0.040047, 0.0417338, 0.0434613,
        0.0452296, 0.0470387, 0.048889, 0.0507805, 0.0527133, 0.0546877, 0.0567036,
        0.0587613, 0.0608607, 0.0630021, 0.0651855, 0.067411, 0.0696787, 0.0719886,
        0.0743408, 0.0767353, 0.0791723, 0.0816517, 0.0841736, 0.086738, 0.089345,
        0.0919945, 0.0946866, 0.0974213, 0.100199, 0.103018, 0.105881, 0.108786, 0.111733,
        0.114723, 0.117756, 0.120831, 0.123948, 0.127107, 0.130309, 0.133553, 0.13684,
        0.140168, 0.143539, 0.146951, 0.150405, 0.153901, 0.157439, 0.161018, 0.164639,
        0.168301, 0.172005, 0.175749, 0.179535, 0.183361, 0.187229, 0.191137, 0.195086,
        0.199075, 0.203094, 0.207154, 0.211263, 0.215413, 0.219602, 0.223831, 0.228099,
        0.232406, 0.236753, 0.241138, 0.245562, 0.250025, 0.254526, 0.259065, 0.263643
      };
      tab_x0[PASS] = 0.345;
      tab_dx[PASS] = 0.005;
      tab_n[PASS] = 220;
      for (int index = 0; index < 220; index++) tab[PASS][index] = v[index];
    end
    begin
      real v [0:16] = '{
        2.26401e-12, 2.30794e-12, 2.35186e-12, 2.39579e-12, 2.43971e-12, 2.48363e-12,
        2.52756e-12, 2.57148e-12, 2.61541e-12, 3.58772e-12, 5.94711e-12, 8.71176e-12,
        1.06835e-11, 1.1905e-11, 1.2684e-11, 1.31515e-11, 1.36191e-11
      };
      tab_x0[CGS] = 0.34254;
      tab_dx[CGS] = 0.05;
      tab_n[CGS] = 17;
      for (int index = 0; index < 17; index++) tab[CGS][index] = v[index];
    end
    begin
      real v [0:16] = '{
        4.25768e-12, 4.25792e-12, 4.25816e-12, 4.25839e-12, 4.25863e-12, 4.25887e-12,
        4.2591e-12, 4.25934e-12, 4.25958e-12, 4.2599e-12, 4.26021e-12, 4.26058e-12,
        4.26096e-12, 4.26136e-12, 4.26181e-12, 4.26229e-12, 4.26278e-12
      };
      tab_x0[CGND] = 0.34254;
      tab_dx[CGND] = 0.05;
      tab_n[CGND] = 17;
      for (int index = 0; index < 17; index++) tab[CGND][index] = v[index];
    end
    begin
      real v [0:77] = '{
        0.000195644, 0.000195644, 0.000195644, 0.000195644, 0.000195644, 0.000195644,
        0.000195644, 0.000195644, 0.000195644, 0.000195644, 0.000195644, 0.000195644,
        0.000195643, 0.000195643, 0.000195642, 0.00019564, 0.000195636, 0.00019563,
        0.000195619, 0.0001956, 0.000195565, 0.000195503, 0.00019539, 0.00019519,
        0.000194832, 0.000194201, 0.000193102, 0.000191237, 0.000188186, 0.000183426,
        0.000176377, 0.00016647, 0.000153186, 0.000136075, 0.000114749, 8.88711e-05,
        5.81508e-05, 2.23328e-05, -1.8806e-05, -6.54596e-05, -0.000117795, -0.000175955,
        -0.000240057, -0.000310196, -0.000386449, -0.000468869, -0.000557492, -0.000652336,
        -0.000753402, -0.000860675, -0.000974127, -0.00109371, -0.00121938, -0.00135107,
        -0.00148869, -0.00163217, -0.00178141, -0.0019363, -0.00209675, -0.00226264,
        -0.00243384, -0.00261024, -0.00279172, -0.00297813, -0.00316937, -0.00336528,
        -0.00356575, -0.00377063, -0.0039798, -0.00419312, -0.00441047, -0.00463171,
        -0.00485671, -0.00508535, -0.00531749, -0.00555303, -0.00579184, -0.00603379
      };
      tab_x0[GATE_N1] = 0.02;
      tab_dx[GATE_N1] = 0.02;
      tab_n[GATE_N1] = 78;
      for (int index = 0; index < 78; index++) tab[GATE_N1][index] = v[index];
    end
    begin
      real v [0:58] = '{
        0.00174296, 0.00165488, 0.00156868, 0.00148435, 0.00140193, 0.00132142, 0.00124284,
        0.0011662, 0.00109153, 0.00101883, 0.000948126, 0.000879429, 0.000812753,
        0.000748113, 0.000685522, 0.000624994, 0.000566542, 0.000510178, 0.000455914,
        0.000403761, 0.000353728, 0.000305826, 0.000260063, 0.000216445, 0.000174979,
        0.000135668, 9.85156e-05, 6.35218e-05, 3.06848e-05, -3.38813e-21, -2.85074e-05,
        -5.48816e-05, -7.91383e-05, -0.000101298, -0.000121387, -0.000139438, -0.000155493,
        -0.000169604, -0.000181833, -0.000192259, -0.000200975, -0.000208096, -0.000213758,
        -0.000218123, -0.000221371, -0.000223699, -0.000225306, -0.000226375, -0.000227066,
        -0.000227502, -0.000227773, -0.000227939, -0.000228047, -0.000228117, -0.000228148,
        -0.000228167, -0.000228178, -0.000228185, -0.000228189
      };
      tab_x0[GATE_B6] = -0.58;
      tab_dx[GATE_B6] = 0.02;
      tab_n[GATE_B6] = 59;
      for (int index = 0; index < 59; index++) tab[GATE_B6][index] = v[index];
    end
    begin
      real v [0:139] = '{
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05, 3.24518e-05,
        3.24518e-05, 3.24517e-05, 3.24517e-05, 3.24515e-05, 3.24513e-05, 3.2451e-05,
        3.245e-05, 3.24491e-05, 3.24466e-05, 3.24423e-05, 3.2438e-05, 3.24207e-05,
        3.24016e-05, 3.23611e-05, 3.22798e-05, 3.21985e-05, 3.19164e-05, 3.16032e-05,
        3.10044e-05, 3.00325e-05, 2.90143e-05, 2.67755e-05, 2.45367e-05, 2.11039e-05,
        1.70781e-05, 1.23553e-05, 6.17767e-06, 0, -8.58748e-06, -1.7175e-05, -2.75606e-05,
        -3.87403e-05, -5.10128e-05, -6.4906e-05, -7.91478e-05, -9.58237e-05, -0.0001125,
        -0.000131589, -0.000151073, -0.000172247, -0.000194524, -0.000217792, -0.000242818,
        -0.000268177, -0.000295881, -0.000323584, -0.000353606, -0.000383895, -0.000415859,
        -0.000448626
      };
      tab_x0[GATE_A] = -2.34;
      tab_dx[GATE_A] = 0.02;
      tab_n[GATE_A] = 140;
      for (int index = 0; index < 140; index++) tab[GATE_A][index] = v[index];
    end
    begin
      real v [0:16] = '{
        4.96942e-12, 4.94887e-12, 4.92832e-12, 4.90778e-12, 4.88723e-12, 4.86668e-12,
        4.84613e-12, 4.82558e-12, 4.80503e-12, 4.64196e-12, 4.26478e-12, 3.83223e-12,
        3.53088e-12, 3.35055e-12, 3.24108e-12, 3.18117e-12, 3.12127e-12
      };
      tab_x0[CGX] = 0.34254;
      tab_dx[CGX] = 0.05;
      tab_n[CGX] = 17;
      for (int index = 0; index < 17; index++) tab[CGX][index] = v[index];
    end
    begin
      real v [0:77] = '{
        -3.30374e-10, -3.30374e-10, -3.30374e-10, -3.30374e-10, -3.30278e-10, -3.30147e-10,
        -3.30147e-10, -3.30147e-10, -3.30051e-10, -3.29728e-10, -3.29273e-10, -3.28627e-10,
        -3.2743e-10, -3.25168e-10, -3.21122e-10, -3.14264e-10, -3.01816e-10, -2.79495e-10,
        -2.39878e-10, -1.68819e-10, -4.21298e-11, 1.83757e-10, 5.86339e-10, 1.30225e-09,
        2.57048e-09, 4.80022e-09, 8.66148e-09, 1.51747e-08, 2.5725e-08, 4.19277e-08,
        6.53678e-08, 9.73526e-08, 1.3881e-07, 1.90331e-07, 2.52265e-07, 3.24819e-07,
        4.08109e-07, 5.02201e-07, 6.0712e-07, 7.22863e-07, 8.494e-07, 9.86676e-07,
        1.13462e-06, 1.29312e-06, 1.46207e-06, 1.64132e-06, 1.83074e-06, 2.03015e-06,
        2.23937e-06, 2.45821e-06, 2.68648e-06, 2.92396e-06, 3.17044e-06, 3.42571e-06,
        3.68953e-06, 3.96169e-06, 4.24196e-06, 4.5301e-06, 4.82589e-06, 5.12909e-06,
        5.43948e-06, 5.75684e-06, 6.08092e-06, 6.41152e-06, 6.74841e-06, 7.09136e-06,
        7.44016e-06, 7.79461e-06, 8.15448e-06, 8.51956e-06, 8.88965e-06, 9.26455e-06,
        9.64405e-06, 1.00279e-05, 1.04161e-05, 1.08082e-05, 1.12041e-05, 1.16037e-05
      };
      tab_x0[SOFT] = 0.02;
      tab_dx[SOFT] = 0.02;
      tab_n[SOFT] = 78;
      for (int index = 0; index < 78; index++) tab[SOFT][index] = v[index];
    end
  endtask
  // TYPICAL END

endmodule
