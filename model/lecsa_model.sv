// Charge model of the LECSA SDG2 network, one clock phase at a time.

module lecsa_model (
  input  wire clk,
  input  real vin,
  input  real vcm,
  output real vout
);
  localparam real PI = 3.14159265358979;
  localparam integer NCAP = 12;
  localparam integer NTABLE = 1501;    // most points of a DC transfer table
  localparam integer NOTA = 3 + 3 * 2;
  localparam integer NPAR = NCAP + 3 * NOTA + 1;
  localparam integer NEWTON_STEPS = 8;

  string names [0:NPAR-1];
  real   par   [0:NPAR-1];
  bit    given [0:NPAR-1];

  // capacitor counts
  real CA1, C1, C21, CA2, C2, C12, C32, CA3, C3, C0, C23, Ca;
  // OTA k (1 to 3): input difference tvd[k][i] for output tv[k][i], with the slopes tslope
  integer tcount [1:3];
  real tv [1:3][0:NTABLE-1], tvd [1:3][0:NTABLE-1], tslope [1:3][0:NTABLE-1];
  bit  tv_given [1:3][0:NTABLE-1], tvd_given [1:3][0:NTABLE-1];
  real islew_up [1:3], islew_down [1:3];     // A, output current at full input drive
  // OTA k in phase p (1 or 2): loop crossover, phase margin, load
  real fc [1:3][1:2], pm [1:3][1:2], cload [1:3][1:2];
  real phase_time;                           // s, settling time within a phase

  // state at the end of the last phase
  real vo [1:3];      // OTA outputs
  real vg [1:3];      // virtual grounds
  real s2, s32, s21;  // delayed branches: vin and v3 taken in phase 1, v2 in phase 2
  real q0;            // charge on C0's floating plate, kept through phase 2

  // PARAMETER FILE
  // +lecsa_params=FILE holds one name and value a line, in SI units. A missing, unknown,
  // repeated or garbled entry stops the simulation, and so does a table that is not monotone.
  function automatic integer index_of(input string name);
    integer i;
    index_of = -1;
    for (i = 0; i < NPAR; i = i + 1)
      if (names[i] == name) index_of = i;
  endfunction

  task automatic name_parameters;
    string cap_names [0:NCAP-1];
    string phase_keys [0:5];
    integer i, k, j, n;
    cap_names = '{"CA1", "C1", "C21", "CA2", "C2", "C12", "C32", "CA3", "C3", "C0", "C23", "Ca"};
    phase_keys = '{"fc_p1", "fc_p2", "pm_p1", "pm_p2", "cload_p1", "cload_p2"};
    for (i = 0; i < NCAP; i = i + 1) names[i] = cap_names[i];
    n = NCAP;
    for (k = 1; k <= 3; k = k + 1) begin
      names[n] = $sformatf("ota%0d_n", k);
      names[n + 1] = $sformatf("ota%0d_islew_up", k);
      names[n + 2] = $sformatf("ota%0d_islew_down", k);
      n = n + 3;
      for (j = 0; j < 6; j = j + 1) begin
        names[n] = $sformatf("ota%0d_%s", k, phase_keys[j]);
        n = n + 1;
      end
    end
    names[n] = "phase_time";
  endtask

  function automatic real value_of(input string name);
    value_of = par[index_of(name)];
  endfunction

  // table entries otaK_vI and otaK_dI, in exactly that spelling; the width on K keeps %d
  // from taking the underscore after it as part of the number
  task automatic table_entry(input string name, output bit found, output integer k,
                             output bit is_v, output integer i);
    found = 0;
    if ($sscanf(name, "ota%1d_v%d", k, i) == 2 && name == $sformatf("ota%0d_v%0d", k, i)) begin
      found = 1;
      is_v = 1;
    end else if ($sscanf(name, "ota%1d_d%d", k, i) == 2 && name == $sformatf("ota%0d_d%0d", k, i)) begin
      found = 1;
      is_v = 0;
    end
    if (found && (k < 1 || k > 3 || i < 0 || i >= NTABLE))
      $fatal(1, "lecsa_model: table entry %s is out of bounds", name);
  endtask

  // DC TRANSFER TABLE
  // The table is taken as a cubic Hermite curve through its points, because no polynomial
  // follows the flat middle of a gain-boosted OTA and its edge together. The slope at a point
  // is that of the parabola through it and its neighbours, so a smooth transfer in 10 mV steps
  // is followed within nanovolts and the curve adds harmonics below -160 dBc at 0.5 Vpp. Each
  // slope is held to three times the secants beside it (Fritsch and Carlson), which keeps the
  // curve monotone and stops it overshooting at a sharp edge.
  task automatic read_table(input integer k);
    real count_value, h0, h1, s0, s1, m;
    integer n, i;
    count_value = value_of($sformatf("ota%0d_n", k));
    n = $rtoi(count_value);
    if (n != count_value || n < 3 || n > NTABLE)
      $fatal(1, "lecsa_model: ota%0d_n must be a whole count from 3 to %0d", k, NTABLE);
    for (i = 0; i < NTABLE; i = i + 1) begin
      if (i < n && !(tv_given[k][i] && tvd_given[k][i]))
        $fatal(1, "lecsa_model: point %0d of OTA %0d's table missing", i, k);
      if (i >= n && (tv_given[k][i] || tvd_given[k][i]))
        $fatal(1, "lecsa_model: point %0d of OTA %0d's table lies beyond its count", i, k);
    end
    for (i = 1; i < n; i = i + 1)
      if (tv[k][i] <= tv[k][i - 1] || tvd[k][i] < tvd[k][i - 1])
        $fatal(1, "lecsa_model: OTA %0d's table is not monotone at point %0d", k, i);
    if (tv[k][0] >= 0 || tv[k][n - 1] <= 0)
      $fatal(1, "lecsa_model: OTA %0d's table must span vcm", k);
    tcount[k] = n;

    // slopes
    for (i = 0; i < n; i = i + 1) begin
      if (i == 0) begin
        h0 = tv[k][1] - tv[k][0];
        h1 = tv[k][2] - tv[k][1];
        s0 = (tvd[k][1] - tvd[k][0]) / h0;
        s1 = (tvd[k][2] - tvd[k][1]) / h1;
        m = ((2.0 * h0 + h1) * s0 - h0 * s1) / (h0 + h1);
        s1 = s0;
      end else if (i == n - 1) begin
        h0 = tv[k][i - 1] - tv[k][i - 2];
        h1 = tv[k][i] - tv[k][i - 1];
        s0 = (tvd[k][i - 1] - tvd[k][i - 2]) / h0;
        s1 = (tvd[k][i] - tvd[k][i - 1]) / h1;
        m = ((2.0 * h1 + h0) * s1 - h1 * s0) / (h0 + h1);
        s0 = s1;
      end else begin
        h0 = tv[k][i] - tv[k][i - 1];
        h1 = tv[k][i + 1] - tv[k][i];
        s0 = (tvd[k][i] - tvd[k][i - 1]) / h0;
        s1 = (tvd[k][i + 1] - tvd[k][i]) / h1;
        m = (h1 * s0 + h0 * s1) / (h0 + h1);
      end
      if (m < 0.0) m = 0.0;
      if (m > 3.0 * s0) m = 3.0 * s0;
      if (m > 3.0 * s1) m = 3.0 * s1;
      tslope[k][i] = m;
    end
  endtask

  task automatic read_parameters;
    string path, line, name, extra;
    integer fd, count, i, k, j, p;
    real value;
    bit found, is_v;
    if (!$value$plusargs("lecsa_params=%s", path)) $fatal(1, "lecsa_model: no +lecsa_params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "lecsa_model: cannot open %s", path);
    while ($fgets(line, fd)) begin
      count = $sscanf(line, "%s %f %s", name, value, extra);
      if (count <= 0) continue;
      if (count != 2) $fatal(1, "lecsa_model: garbled line in %s: %s", path, line);
      if (value != value || value > 1e300 || value < -1e300) $fatal(1, "lecsa_model: %s is not finite", name);
      table_entry(name, found, k, is_v, j);
      if (found) begin
        if (is_v ? tv_given[k][j] : tvd_given[k][j]) $fatal(1, "lecsa_model: %s given twice", name);
        if (is_v) begin
          tv[k][j] = value;
          tv_given[k][j] = 1;
        end else begin
          tvd[k][j] = value;
          tvd_given[k][j] = 1;
        end
        continue;
      end
      i = index_of(name);
      if (i < 0) $fatal(1, "lecsa_model: unknown parameter %s", name);
      if (given[i]) $fatal(1, "lecsa_model: %s given twice", name);
      par[i] = value;
      given[i] = 1;
    end
    $fclose(fd);
    for (i = 0; i < NPAR; i = i + 1)
      if (!given[i]) $fatal(1, "lecsa_model: %s missing from %s", names[i], path);

    CA1 = value_of("CA1"); C1 = value_of("C1"); C21 = value_of("C21");
    CA2 = value_of("CA2"); C2 = value_of("C2"); C12 = value_of("C12"); C32 = value_of("C32");
    CA3 = value_of("CA3"); C3 = value_of("C3"); C0 = value_of("C0"); C23 = value_of("C23");
    Ca = value_of("Ca");
    for (i = 0; i < NCAP; i = i + 1)
      if (par[i] <= 0) $fatal(1, "lecsa_model: capacitor %s must be positive", names[i]);
    for (k = 1; k <= 3; k = k + 1) begin
      read_table(k);
      islew_up[k] = value_of($sformatf("ota%0d_islew_up", k));
      islew_down[k] = value_of($sformatf("ota%0d_islew_down", k));
      if (islew_up[k] <= 0 || islew_down[k] <= 0)
        $fatal(1, "lecsa_model: OTA %0d slew currents must be positive", k);
      for (p = 1; p <= 2; p = p + 1) begin
        fc[k][p] = value_of($sformatf("ota%0d_fc_p%0d", k, p));
        pm[k][p] = value_of($sformatf("ota%0d_pm_p%0d", k, p));
        cload[k][p] = value_of($sformatf("ota%0d_cload_p%0d", k, p));
        if (fc[k][p] <= 0 || cload[k][p] <= 0 || pm[k][p] <= 0 || pm[k][p] >= 90)
          $fatal(1, "lecsa_model: OTA %0d phase %0d needs fc and cload above 0 and pm between 0 and 90", k, p);
      end
    end
    if (cload[2][1] <= C23 || cload[1][2] <= C12)
      $fatal(1, "lecsa_model: the loads of OTA 2 in phase 1 and OTA 1 in phase 2 must hold C23 and C12");
    phase_time = value_of("phase_time");
    if (phase_time <= 0) $fatal(1, "lecsa_model: phase_time must be positive");
  endtask

  // OTA
  // input difference that OTA k needs for output v, and its slope; beyond its table the OTA
  // has no gain left, so the output moves no further than its input difference
  function automatic integer interval(input integer k, input real v);
    integer low, high, middle;
    low = 0;
    high = tcount[k] - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (v < tv[k][middle]) high = middle;
      else low = middle;
    end
    interval = low;
  endfunction

  function automatic real need(input integer k, input real v);
    real h, t;
    integer i, last;
    last = tcount[k] - 1;
    if (v <= tv[k][0]) begin
      need = tvd[k][0] + (v - tv[k][0]);
      return need;
    end
    if (v >= tv[k][last]) begin
      need = tvd[k][last] + (v - tv[k][last]);
      return need;
    end
    i = interval(k, v);
    h = tv[k][i + 1] - tv[k][i];
    t = (v - tv[k][i]) / h;
    need = (2.0 * t * t * t - 3.0 * t * t + 1.0) * tvd[k][i] + (t * t * t - 2.0 * t * t + t) * h * tslope[k][i]
           + (-2.0 * t * t * t + 3.0 * t * t) * tvd[k][i + 1] + (t * t * t - t * t) * h * tslope[k][i + 1];
  endfunction

  function automatic real need_slope(input integer k, input real v);
    real h, t;
    integer i;
    if (v <= tv[k][0] || v >= tv[k][tcount[k] - 1]) begin
      need_slope = 1.0;
      return need_slope;
    end
    i = interval(k, v);
    h = tv[k][i + 1] - tv[k][i];
    t = (v - tv[k][i]) / h;
    need_slope = (6.0 * t * t - 6.0 * t) * (tvd[k][i] - tvd[k][i + 1]) / h
                 + (3.0 * t * t - 4.0 * t + 1.0) * tslope[k][i] + (3.0 * t * t - 2.0 * t) * tslope[k][i + 1];
  endfunction

  // static output: Ctot*G(v) + Cfb*v + R = 0, Newton's method from the previous output
  function automatic real static_output(input integer k, input real ctot, input real cfb,
                                        input real r, input real start);
    real v;
    integer i;
    v = start;
    for (i = 0; i < NEWTON_STEPS; i = i + 1)
      v = v - (ctot * need(k, v) + cfb * v + r) / (ctot * need_slope(k, v) + cfb);
    static_output = v;
  endfunction

  // output at the end of the phase, from v0 towards target
  function automatic real settle(input integer k, input integer p, input real v0, input real target);
    real wc, phi, rate, reach, t, v, d, wu, w2, wn, zeta, wd, s1, s2, e, slewing;
    wc = 2.0 * PI * fc[k][p];
    phi = pm[k][p] * PI / 180.0;
    rate = ((target > v0) ? islew_up[k] : islew_down[k]) / cload[k][p];
    reach = rate / wc;            // the largest error that the loop moves linearly
    v = v0;
    t = phase_time;
    d = target - v0;
    if (d > reach || d < -reach) begin
      slewing = ((d > 0) ? d : -d) - reach;
      if (slewing / rate >= t) begin
        settle = v0 + ((d > 0) ? rate : -rate) * t;
        return settle;
      end
      t = t - slewing / rate;
      v = v0 + ((d > 0) ? slewing : -slewing);
    end
    // closed loop of wu/(s (1 + s/w2)), whose crossover is wc at phase margin phi
    wu = wc / $sin(phi);
    w2 = wc * $tan(phi);
    wn = $sqrt(wu * w2);
    zeta = 0.5 * $sqrt($tan(phi) * $sin(phi));
    if (zeta < 0.999) begin
      wd = wn * $sqrt(1.0 - zeta * zeta);
      e = $exp(-zeta * wn * t) * ($cos(wd * t) + zeta / $sqrt(1.0 - zeta * zeta) * $sin(wd * t));
    end else if (zeta > 1.001) begin
      s1 = -wn * (zeta - $sqrt(zeta * zeta - 1.0));
      s2 = -wn * (zeta + $sqrt(zeta * zeta - 1.0));
      e = (s2 * $exp(s1 * t) - s1 * $exp(s2 * t)) / (s2 - s1);
    end else begin
      e = (1.0 + wn * t) * $exp(-wn * t);
    end
    settle = target - (target - v) * e;
  endfunction

  // ONE INTEGRATOR THROUGH ONE PHASE
  // Ctot*g - Cfb*v = R holds on the virtual ground g, with R the charge carried over and
  // brought by the branches, and the OTA sets g = -G(v). The output then moves from v0
  // towards that static one, and g follows from the charge, so an unsettled output carries
  // its error into the next phase.
  task automatic integrate(input integer k, input integer p, input real ctot, input real cfb,
                           input real r, input real v0);
    real target;
    target = static_output(k, ctot, cfb, r, vo[k]);
    vo[k] = settle(k, p, v0, target);
    vg[k] = (r + cfb * vo[k]) / ctot;
  endtask

  // CHARGE STEP OF A DRIVING OTA
  // When a holding OTA's branch c closes onto the next virtual ground g, the charge c*(v - g)
  // comes out of its whole phase load at once, with g taken where it was. The OTA settles back
  // from there, and the driven integrator takes c times the output reached at the end.
  function automatic real stepped(input integer k, input integer p, input real c, input real g);
    stepped = vo[k] - c * (vo[k] - g) / cload[k][p];
  endfunction

  initial begin
    integer k;
    name_parameters();
    read_parameters();
    for (k = 1; k <= 3; k = k + 1) begin
      vo[k] = 0.0;
      vg[k] = 0.0;
    end
    s2 = 0.0;
    s32 = 0.0;
    s21 = 0.0;
    q0 = 0.0;
    vout = vcm;
  end

  // END OF PHASE 1
  // Voltages are about vcm, and phase 1 runs while clk is high. Integrators 1 and 3 take
  // charge, and integrator 2 holds while OTA 2 drives C23 into integrator 3. vin is read here
  // alone, and C0's floating plate keeps the charge left on it for the next phase 1.
  always @(negedge clk) begin
    real u;
    u = vin - vcm;
    integrate(2, 1, CA2, CA2, CA2 * (vg[2] - vo[2]), stepped(2, 1, C23, vg[3]));
    integrate(1, 1, CA1 + C1 + C21, CA1, CA1 * (vg[1] - vo[1]) + C1 * u - C21 * s21, vo[1]);
    integrate(3, 1, CA3 + C3 + C0 + C23 + Ca, CA3 + Ca,
              CA3 * (vg[3] - vo[3]) - q0 + (C3 + C0) * u + C23 * vo[2], vo[3]);
    s2 = u;
    s32 = vo[3];
    q0 = C0 * (u - vg[3]);
    vout = vcm + vo[3];
  end

  // END OF PHASE 2
  // Integrators 1 and 3 hold, and OTA 1 drives C12 into integrator 2 while OTA 2 settles.
  always @(posedge clk) begin
    integrate(1, 2, CA1, CA1, CA1 * (vg[1] - vo[1]), stepped(1, 2, C12, vg[2]));
    integrate(3, 2, CA3, CA3, CA3 * (vg[3] - vo[3]), vo[3]);
    integrate(2, 2, CA2 + C2 + C12 + C32, CA2,
              CA2 * (vg[2] - vo[2]) - C2 * s2 - C32 * s32 + C12 * vo[1], vo[2]);
    s21 = vo[2];
    vout = vcm + vo[3];
  end
endmodule
