// kedge_model: real-number model of the kedgesense front end (Icarus, iverilog -g2012).
//
// What it models, each with its equation below:
//   - the amplify loop: the three-stage nested-Miller OTA as the node equations of its stage
//     outputs v1 (C1), v2 (C2) and vout (C3 plus the network's load), with Cm1 from vout to v1 and
//     Cm2 from vout to v2: three poles, two zeros ("A Design Procedure for CMOS Three-Stage NMC
//     Amplifiers", IEICE Trans. Fundamentals, 2011, Sect. 2, the nodal form of sizing/nmc.py),
//     plus stage 1's fold and mirror poles (half its signal passes the mirror), stage 2's
//     transit (first-order all-pass), and OUT's two RC branches (the sink's local bias node nb3,
//     and the bias lines behind it), as measured; stage 3's gm follows the output level;
//     integrated by the classical fourth-order Runge-Kutta rule at a fixed step;
//   - stage slew limits: each stage's output current saturates at its measured largest currents;
//   - offset and the OTA's static curve (the input it needs for each output level);
//   - the switched-capacitor network as charge on two islands (X and N), with Cs, Cf, Cr and the
//     island's parasitic Cxp; the OTA's input follows the island's voltage through S4's lag taux;
//     the parking level in phi1 (OUT parked through Cr near VBASE);
//   - the ADC kick: the ADC's 1 pF, holding the previous sample, joins OUT through its switch at
//     the start of phi2; the switch's resistance follows the level (a table: the transmission
//     gate's resistance peaks at mid-rail);
//   - the phase timing from clk (clk to p2, S4 and the ADC switch smp, the early copy p2e);
//   - full-range linearity: the OTA's static curve and the network's charge error against the
//     output level, as tables.
// Every figure is a parameter read from the file named by +kedge_params=FILE (lines "name value",
// SI units, '#' starts a comment), written by the extraction (model/extract.py) from block
// simulations at one corner. A missing file, a missing name or a garbled value stops the
// simulation with $fatal.
`timescale 1ns/1ps
module kedge_model (
  input  logic clk,     // 10 MHz: low = phi1 (sample, park), high = phi2 (amplify)
  input  logic run,     // low holds the network in reset
  input  real  vrail,   // V, the rail tap
  input  real  vgated,  // V, the gated tap; the drop is vrail - vgated
  output real  vout,    // V, the OTA output
  output logic smp      // the ADC sampling switch (p2e): high while it tracks; the sample is vout at its fall
);

  // ---------------- parameters from the file ----------------
  localparam int NMAX = 256;
  localparam int TMAX = 64;
  string pname [0:NMAX-1];
  real   pval  [0:NMAX-1];
  int    npar = 0;

  function automatic bit is_number(input string s);
    int i, digits;
    byte c;
    digits = 0;
    if (s.len() == 0) return 0;
    for (i = 0; i < s.len(); i++) begin
      c = s[i];
      if (c >= "0" && c <= "9") digits++;
      else if (!(c == "+" || c == "-" || c == "." || c == "e" || c == "E")) return 0;
    end
    return digits > 0;
  endfunction

  function automatic real par(input string name);
    int i;
    for (i = 0; i < npar; i++)
      if (pname[i] == name) return pval[i];
    $fatal(1, "kedge_model: parameter %s missing from the parameter file", name);
    return 0.0;
  endfunction

  task automatic read_params();
    string fname, line, a, b;
    int fd, r;
    if (!$value$plusargs("kedge_params=%s", fname))
      $fatal(1, "kedge_model: no +kedge_params=FILE given");
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "kedge_model: cannot open parameter file %s", fname);
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r == 0) break;
      a = ""; b = "";
      r = $sscanf(line, "%s %s", a, b);
      if (r <= 0 || a.len() == 0 || a[0] == "#") continue;
      if (r != 2 || !is_number(b))
        $fatal(1, "kedge_model: garbled line in %s: %s", fname, line);
      if (npar >= NMAX) $fatal(1, "kedge_model: more than %0d parameters", NMAX);
      pname[npar] = a;
      pval[npar] = b.atoreal();
      npar++;
    end
    $fclose(fd);
  endtask

  // small-signal stage figures (S, F, s)
  real gm1, g1, c1, cm1;             // stage 1: transconductance, output conductance, node cap, Miller cap
  real taum1, tauf1;                 // stage 1: its mirror's and its fold node's time constants
  real gm2, g2, c2, cm2, tau2;       // stage 2: the same, tau2 its transit (all-pass)
  real gm3, g3, c3;                  // stage 3: transconductance at 0.6 V, output conductance, OTA output cap
  real cb1, tb1, cb2, tb2;           // OUT's branches: nb3 (cb1, tb1) and the bias lines (cb2, tb2)
  // largest stage currents (A, magnitudes; "p" into the node, "n" out of it)
  real i1p, i1n, i2p, i2n, i3p, i3n;
  // network (F, ohm, V)
  real cs, cf, cr, cxp, cld, cadc, taux;
  real vcm, vbase, vo_op, vos, park, tin;
  // phase delays from the clk edge at 50% (ns)
  real d_p2_on, d_p2_off, d_s4_on, d_s4_off, d_smp_on, d_smp_off, d_p1_on, d_p1_off;
  real dt_ns;                        // integration step (ns)
  // tables against a level (V), held flat beyond their ends: the OTA's static input beyond its
  // linear part (V), the network's charge error as an output error (V), the ADC switch's
  // resistance (ohm) against the level across it, and stage 3's transconductance (S)
  localparam int T_OTA = 0, T_NET = 1, T_RON = 2, T_GM3 = 3;
  string tab_name[0:3] = '{"ota", "net", "ron", "gm3"};
  string tab_y_name[0:3] = '{"de", "err", "r", "g"};
  int  tab_n[0:3];
  real tab_x[0:3][0:TMAX-1];
  real tab_y[0:3][0:TMAX-1];

  task automatic load_params();
    int k, t;
    read_params();
    gm1 = par("gm1"); g1 = par("g1"); c1 = par("c1"); cm1 = par("cm1");
    taum1 = par("taum1"); tauf1 = par("tauf1");
    gm2 = par("gm2"); g2 = par("g2"); c2 = par("c2"); cm2 = par("cm2"); tau2 = par("tau2");
    gm3 = par("gm3"); g3 = par("g3"); c3 = par("c3");
    cb1 = par("cb1"); tb1 = par("tb1"); cb2 = par("cb2"); tb2 = par("tb2");
    i1p = par("i1p"); i1n = par("i1n"); i2p = par("i2p"); i2n = par("i2n");
    i3p = par("i3p"); i3n = par("i3n");
    cs = par("cs"); cf = par("cf"); cr = par("cr"); cxp = par("cxp"); cld = par("cld");
    cadc = par("cadc"); taux = par("taux");
    vcm = par("vcm"); vbase = par("vbase"); vo_op = par("vo_op"); vos = par("vos");
    park = par("park"); tin = par("tin");
    d_p2_on = par("d_p2_on"); d_p2_off = par("d_p2_off");
    d_s4_on = par("d_s4_on"); d_s4_off = par("d_s4_off");
    d_smp_on = par("d_smp_on"); d_smp_off = par("d_smp_off");
    d_p1_on = par("d_p1_on"); d_p1_off = par("d_p1_off");
    dt_ns = par("dt") * 1e9;
    for (t = 0; t < 4; t++) begin
      tab_n[t] = $rtoi(par({tab_name[t], "_n"}));
      if (tab_n[t] < 2 || tab_n[t] > TMAX)
        $fatal(1, "kedge_model: table size %s_n = %0d out of range", tab_name[t], tab_n[t]);
      for (k = 0; k < tab_n[t]; k++) begin
        tab_x[t][k] = par($sformatf("%s_vo_%0d", tab_name[t], k));
        tab_y[t][k] = par($sformatf("%s_%s_%0d", tab_name[t], tab_y_name[t], k));
        if ((t == T_RON || t == T_GM3) && tab_y[t][k] <= 0.0)
          $fatal(1, "kedge_model: %s_%s_%0d is not positive", tab_name[t], tab_y_name[t], k);
      end
    end
    if (dt_ns <= 0.0 || tin <= 0.0 || cadc <= 0.0 || taum1 <= 0.0 || tauf1 <= 0.0 || tau2 <= 0.0 || taux <= 0.0
        || tb1 <= 0.0 || tb2 <= 0.0 || cb1 < 0.0 || cb2 < 0.0)
      $fatal(1, "kedge_model: dt, tin, cadc, taum1, tauf1, tau2, taux, tb1 and tb2 must be positive, cb1 and cb2 not negative");
  endtask

  // table t at level x: linear between its points, held flat beyond its ends
  function automatic real lin(input real x, x0, x1, y0, y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction
  function automatic real table_at(input int t, input real x);
    int k;
    if (x <= tab_x[t][0]) return tab_y[t][0];
    for (k = 1; k < tab_n[t]; k++)
      if (x <= tab_x[t][k]) return lin(x, tab_x[t][k-1], tab_x[t][k], tab_y[t][k-1], tab_y[t][k]);
    return tab_y[t][tab_n[t]-1];
  endfunction

  // Ron(v): the ADC switch's resistance at the level v across it, held flat beyond the table's
  // ends, and held at least at 0.8 dt / Cadc: below that the explicit step would not be stable,
  // and the branch's time constant (under 20 ps at dt = 20 ps) lies far above the loop's band
  function automatic real ron_at(input real x);
    real r;
    r = table_at(T_RON, x);
    if (r < 0.8 * dt_ns * 1e-9 / cadc) r = 0.8 * dt_ns * 1e-9 / cadc;
    return r;
  endfunction

  // slew limit: a stage's current i = I tanh(x / I), with I the largest current in x's direction
  function automatic real slew(input real x, input real ip, input real in_);
    real y;
    if (x >= 0.0) begin y = x / ip; return ip * (1.0 - 2.0 / ($exp(2.0 * y) + 1.0)); end
    y = -x / in_;
    return -in_ * (1.0 - 2.0 / ($exp(2.0 * y) + 1.0));
  endfunction

  // ---------------- phases from clk ----------------
  // p2:  S2, Sfo and Srr closed (amplify);  s4: S4 closed (N joins X);  p1: S1, S3, Sfb, Sro
  // closed (sample, park);  smp: the ADC switch (p2e). Each follows its clk edge (50%) by the
  // delay that the network's block simulation measured.
  logic p2 = 0, s4 = 0, p1 = 1;
  initial smp = 0;
  always @(posedge clk) if (run) begin
    p1  <= #(d_p1_off) 1'b0;
    p2  <= #(d_p2_on)  1'b1;
    s4  <= #(d_s4_on)  1'b1;
    smp <= #(d_smp_on) 1'b1;
  end
  always @(negedge clk) if (run) begin
    s4  <= #(d_s4_off)  1'b0;
    smp <= #(d_smp_off) 1'b0;
    p2  <= #(d_p2_off)  1'b0;
    p1  <= #(d_p1_on)   1'b1;
  end

  // ---------------- state ----------------
  real v1, v2, vo, va, w2, vp;       // v1, v2: moves of the stage outputs from their operating points
  real i1, im;                       // stage 1: the fold node's current and the mirror's
  real vxl;                          // the OTA's inverting input: the island's voltage through S4's lag
  real b1, b2;                       // far ends of OUT's two branches
  real qx, qn;                       // charge on the X island (Cr, Cxp) and the N island (Cs, Cf)
  real vr, vf;                       // held plates of Cr (r) and Cf (f) while their switches are open
  bit  c_p2, c_s4, c_p1, c_smp, c_run;  // switch states the integrator last acted on

  // ---------------- the equations ----------------
  // Island voltages by charge: with S4 closed, X and N are one island,
  //   vx = (qx + qn + Cr vr + Cs vp + Cf vf) / (Cr + Cxp + Cs + Cf);
  // with S4 open, X alone: vx = (qx + Cr vr) / (Cr + Cxp). A plate on OUT (vr with Sro, vf with
  // Sfo) follows vo. The network's static charge error acts as Cf's plate sitting err_net(vo)
  // under OUT in phase 2 (the island's charge short by Cf err_net): OUT settles err_net higher,
  // and the island's own voltage, which X keeps when S4 opens, is not moved.
  real err_now, de_now;              // the two tables at this step's vo (read once a step)
  function automatic real plate_f(input real vo_);
    if (!c_p2) return vf;
    if (c_s4) return vo_ - err_now;
    return vo_;
  endfunction
  function automatic real island(input real vo_, input real vp_);
    real r_;
    r_ = c_p1 ? vo_ : vr;
    if (c_s4) return (qx + qn + cr * r_ + cs * vp_ + cf * plate_f(vo_)) / (cr + cxp + cs + cf);
    return (qx + cr * r_) / (cr + cxp);
  endfunction

  // OUT's capacitance to the network and the feed-through of the input plate:
  //   a plate Cq on OUT, of an island of total capacitance Ct, loads OUT with Cq (1 - Cq/Ct) and
  //   drives it by Cq (Cs/Ct) dvp/dt when Cs is on the same island.
  real c_net, k_feed;
  task automatic network_load();
    real ct;
    c_net = cld; k_feed = 0.0;
    if (c_p2) begin
      if (c_s4) begin
        ct = cr + cxp + cs + cf;
        c_net = c_net + cf * (1.0 - cf / ct);
        k_feed = cf * cs / ct;
      end else begin
        // N floating (S3 open) with Cs to the driven plate: Cf in series with Cs
        c_net = c_net + cf * cs / (cs + cf);
        k_feed = cf * cs / (cs + cf);
      end
    end
    if (c_p1) c_net = c_net + cr * (1.0 - cr / (cr + cxp));
  endtask

  // Node equations (currents into each node), with e the OTA's input:
  //   taux dvxl/dt = vx - vxl                            (S4 and the island: the input's lag)
  //   e   = vcm - vxl - vos - de(vo)                     (de: the OTA's static curve, table;
  //                                                        both tables are read once a step)
  //   tauf1 di1/dt = slew(-gm1 e) - i1                   (stage 1, inverting: the fold node)
  //   taum1 dim/dt = i1 - im                             (the half that passes the stage-1 mirror)
  //   u2  = 2 w2 - v1, tau2/2 dw2/dt = v1 - w2            (stage 2's transit, all-pass)
  //   (C1 + Cm1) dv1/dt - Cm1 dvo/dt = (i1 + im)/2 - g1 v1
  //   (C2 + Cm2) dv2/dt - Cm2 dvo/dt = slew(gm2 u2) - g2 v2
  //   -Cm1 dv1/dt - Cm2 dv2/dt + (C3 + Cm1 + Cm2 + Cnet) dvo/dt
  //        = slew(-gm3(vo) v2) - g3 (vo - vo_op) - (vo - va)/Ron + k_feed dvp/dt
  //          - Cb1 db1/dt - Cb2 db2/dt                  (gm3(vo): table; both branches carry no DC)
  //   tb1 db1/dt = vo - b1,  tb2 db2/dt = vo - b2        (nb3, and the bias lines behind it)
  //   Cadc dva/dt = (vo - va)/Ron while smp is high, Ron = Ron((vo + va)/2) (table)
  //   tin dvp/dt = vin - vp, vin = vgated in phase 2, vrail in phase 1 (the input plate's switch)
  real m11, m12, m13, m21, m22, m23, m31, m32, m33, det;   // inverse of the capacitance matrix
  task automatic cap_matrix();
    real a11, a13, a22, a23, a31, a32, a33;
    network_load();
    a11 = c1 + cm1; a13 = -cm1;
    a22 = c2 + cm2; a23 = -cm2;
    a31 = -cm1; a32 = -cm2; a33 = c3 + cm1 + cm2 + c_net;
    // A = [[a11 0 a13] [0 a22 a23] [a31 a32 a33]]; its inverse by cofactors
    det = a11 * (a22 * a33 - a23 * a32) + a13 * (-a22 * a31);
    m11 = (a22 * a33 - a23 * a32) / det; m12 = (a13 * a32) / det;        m13 = (-a13 * a22) / det;
    m21 = (a23 * a31) / det;             m22 = (a11 * a33 - a13 * a31) / det; m23 = (-a11 * a23) / det;
    m31 = (-a22 * a31) / det;            m32 = (-a11 * a32) / det;       m33 = (a11 * a22) / det;
  endtask

  // derivatives of the state [v1 v2 vo va i1 w2 vp vxl im b1 b2] (per second)
  real k_v1, k_v2, k_vo, k_va, k_i1, k_w2, k_vp, k_xl, k_im, k_b1, k_b2;
  task automatic deriv(input real v1_, v2_, vo_, va_, i1_, w2_, vp_, xl_, im_, b1_, b2_);
    real e, u2, iadc, vin, r1, r2, r3;
    k_xl = (island(vo_, vp_) - xl_) / taux;
    e = vcm - xl_ - vos - de_now;
    vin = c_p2 ? vgated : (c_p1 ? vrail : vp_);
    k_vp = (vin - vp_) / tin;
    k_i1 = (slew(-gm1 * e, i1p, i1n) - i1_) / tauf1;
    k_im = (i1_ - im_) / taum1;
    k_b1 = (vo_ - b1_) / tb1;
    k_b2 = (vo_ - b2_) / tb2;
    k_w2 = (v1_ - w2_) * 2.0 / tau2;
    u2 = 2.0 * w2_ - v1_;
    iadc = c_smp ? (vo_ - va_) / ron_at(0.5 * (vo_ + va_)) : 0.0;
    k_va = iadc / cadc;
    r1 = 0.5 * (i1_ + im_) - g1 * v1_;
    r2 = slew(gm2 * u2, i2p, i2n) - g2 * v2_;
    r3 = slew(-table_at(T_GM3, vo_) * v2_, i3p, i3n) - g3 * (vo_ - vo_op) - iadc + k_feed * k_vp
         - cb1 * k_b1 - cb2 * k_b2;
    k_v1 = m11 * r1 + m12 * r2 + m13 * r3;
    k_v2 = m21 * r1 + m22 * r2 + m23 * r3;
    k_vo = m31 * r1 + m32 * r2 + m33 * r3;
  endtask

  // switch actions at the integrator's step: plates follow their switches, islands split and merge
  task automatic switches();
    real vxo;
    if (p2 == c_p2 && s4 == c_s4 && p1 == c_p1 && smp == c_smp && run == c_run) return;
    err_now = table_at(T_NET, vo);
    vxo = island(vo, vp);
    // S4 opens: X keeps its share of the island's charge, N its own
    if (c_s4 && !s4) begin
      qx = (cr + cxp) * vxo - cr * (c_p1 ? vo : vr);
      // charge left on X as S4 opens (its channel, less the dummy's): it parks OUT at VBASE + park
      qx = qx - cr * park;
      qn = (cs + cf) * vxo - cs * vp - cf * plate_f(vo);
    end
    // S4 closes: N (reset to vcm while S3 was closed) joins X
    if (!c_s4 && s4) qn = (cs + cf) * vcm - cs * vp - cf * vf;
    // Cr's plate r: on OUT through Sro in phi1, on VBASE through Srr in phi2; held between
    if (c_p1 && !p1) vr = vo;
    if (p2) vr = vbase;
    // Cf's plate f: on VBASE through Sfb in phi1, on OUT through Sfo in phi2; held between
    if (c_p2 && !p2) vf = vo;
    if (p1) vf = vbase;
    c_p2 = p2; c_s4 = s4; c_p1 = p1; c_smp = smp; c_run = run;
    // an island's charge is held across the change: re-reference X if it is alone
    cap_matrix();
  endtask

  // reset (run low): S1, S3, S4, Sfb, Srr closed; the OTA is held at its operating point
  task automatic hold_reset();
    v1 = 0.0; v2 = 0.0; vo = vbase; i1 = 0.0; im = 0.0; w2 = 0.0; vp = vrail; vxl = vcm;
    b1 = vbase; b2 = vbase;
    vr = vbase; vf = vbase;
    qx = (cr + cxp) * vcm - cr * vbase;
    qn = (cs + cf) * vcm - cs * vrail - cf * vbase;
    c_p2 = 0; c_s4 = 0; c_p1 = 1; c_smp = 0; c_run = 0;
    p2 = 0; s4 = 0; p1 = 1; smp = 0;
    cap_matrix();
  endtask

  // one fourth-order Runge-Kutta step of h seconds over the state
  // x = [v1 v2 vo va i1 w2 vp vxl im b1 b2]
  localparam int NS = 11;
  real x[0:NS-1], k1[0:NS-1], k2[0:NS-1], k3[0:NS-1], k4[0:NS-1], y[0:NS-1];
  task automatic rk4_step(input real h);
    int j;
    x[0] = v1; x[1] = v2; x[2] = vo; x[3] = va; x[4] = i1; x[5] = w2; x[6] = vp; x[7] = vxl;
    x[8] = im; x[9] = b1; x[10] = b2;
    err_now = table_at(T_NET, vo);
    de_now = table_at(T_OTA, vo);
    deriv(x[0], x[1], x[2], x[3], x[4], x[5], x[6], x[7], x[8], x[9], x[10]);
    k1[0] = k_v1; k1[1] = k_v2; k1[2] = k_vo; k1[3] = k_va; k1[4] = k_i1;
    k1[5] = k_w2; k1[6] = k_vp; k1[7] = k_xl; k1[8] = k_im;
    k1[9] = k_b1; k1[10] = k_b2;
    for (j = 0; j < NS; j++) y[j] = x[j] + 0.5 * h * k1[j];
    deriv(y[0], y[1], y[2], y[3], y[4], y[5], y[6], y[7], y[8], y[9], y[10]);
    k2[0] = k_v1; k2[1] = k_v2; k2[2] = k_vo; k2[3] = k_va; k2[4] = k_i1;
    k2[5] = k_w2; k2[6] = k_vp; k2[7] = k_xl; k2[8] = k_im;
    k2[9] = k_b1; k2[10] = k_b2;
    for (j = 0; j < NS; j++) y[j] = x[j] + 0.5 * h * k2[j];
    deriv(y[0], y[1], y[2], y[3], y[4], y[5], y[6], y[7], y[8], y[9], y[10]);
    k3[0] = k_v1; k3[1] = k_v2; k3[2] = k_vo; k3[3] = k_va; k3[4] = k_i1;
    k3[5] = k_w2; k3[6] = k_vp; k3[7] = k_xl; k3[8] = k_im;
    k3[9] = k_b1; k3[10] = k_b2;
    for (j = 0; j < NS; j++) y[j] = x[j] + h * k3[j];
    deriv(y[0], y[1], y[2], y[3], y[4], y[5], y[6], y[7], y[8], y[9], y[10]);
    k4[0] = k_v1; k4[1] = k_v2; k4[2] = k_vo; k4[3] = k_va; k4[4] = k_i1;
    k4[5] = k_w2; k4[6] = k_vp; k4[7] = k_xl; k4[8] = k_im;
    k4[9] = k_b1; k4[10] = k_b2;
    for (j = 0; j < NS; j++) x[j] = x[j] + h / 6.0 * (k1[j] + 2.0 * k2[j] + 2.0 * k3[j] + k4[j]);
    v1 = x[0]; v2 = x[1]; vo = x[2]; va = x[3]; i1 = x[4]; w2 = x[5]; vp = x[6]; vxl = x[7];
    im = x[8]; b1 = x[9]; b2 = x[10];
  endtask

  initial begin
    load_params();
    va = vbase;
    hold_reset();
    vout = vo;
    forever begin
      #(dt_ns);
      if (!run) hold_reset();
      else begin
        switches();
        rk4_step(dt_ns * 1e-9);
      end
      vout = vo;
    end
  end

endmodule
