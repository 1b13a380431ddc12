// Real-number model of the analog core

module sar_core_model (
    input  real         vdd,
    input  real         vss,
    input  real         vref,
    input  real         vinp,
    input  real         vinn,
    input  real         vinp_slope,
    input  real         vinn_slope,
    input  logic        smp,
    input  logic        cmp_clk,
    input  logic [42:0] dac_p,
    input  logic [42:0] dac_n,
    output logic        cmp_p,
    output logic        cmp_n
);

  localparam int  PARTS = 43;
  localparam int  P     = 0;
  localparam int  N     = 1;
  localparam real PI    = 3.14159265358979323846;

  // Side 0 is p, side 1 is n
  real gain[2][PARTS];
  real switch_error[2][4];
  real switch_slope[2][3];
  real ktc[2];
  real common_point[3];
  real offset_point[3];
  real noise;

  logic        noise_on;
  logic [63:0] state;

  real         held[2];
  logic [42:0] sampled[2];
  logic        holding = 1'b0;

  initial begin
    cmp_p = 1'b0;
    cmp_n = 1'b0;
  end

  // Read the parameter file
  string given_name[$];
  real   given_value[$];
  logic  given_used[$];

  function automatic int find(input string name);
    foreach (given_name[i]) if (given_name[i] == name) return i;
    return -1;
  endfunction

  function automatic real take(input string name);
    int index;
    index = find(name);
    if (index < 0) $fatal(1, "sar_core_model: parameter %s is missing", name);
    given_used[index] = 1'b1;
    return given_value[index];
  endfunction

  initial begin : read_parameters
    string  file, line, name, extra;
    real    value;
    int     fd, setting;
    longint seed;

    if (!$value$plusargs("params=%s", file)) $fatal(1, "sar_core_model: no +params=FILE");
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "sar_core_model: cannot open %s", file);
    while ($fgets(line, fd) != 0) begin
      name = "";
      if ($sscanf(line, "%s", name) != 1 || name.len() == 0 || name[0] == "#") continue;
      if ($sscanf(line, "%s %s %s", name, extra, extra) == 3 || $sscanf(line, "%s %g", name, value) != 2)
        $fatal(1, "sar_core_model: %s: expected 'name value' in: %s", file, line);
      if (find(name) >= 0) $fatal(1, "sar_core_model: %s: parameter %s given twice", file, name);
      given_name.push_back(name);
      given_value.push_back(value);
      given_used.push_back(1'b0);
    end
    $fclose(fd);

    for (int i = 0; i < PARTS; i++) begin
      gain[P][i] = take($sformatf("g_p_%0d", i));
      gain[N][i] = take($sformatf("g_n_%0d", i));
    end
    for (int j = 0; j < 4; j++) begin
      switch_error[P][j] = take($sformatf("sw_p_%0d", j));
      switch_error[N][j] = take($sformatf("sw_n_%0d", j));
    end
    for (int j = 0; j < 3; j++) begin
      switch_slope[P][j] = take($sformatf("sw_p_slope_%0d", j));
      switch_slope[N][j] = take($sformatf("sw_n_slope_%0d", j));
    end
    ktc[P] = take("ktc_p");
    ktc[N] = take("ktc_n");
    for (int j = 0; j < 3; j++) begin
      common_point[j] = take($sformatf("cm_%0d", j));
      offset_point[j] = take($sformatf("vos_%0d", j));
    end
    noise = take("noise");
    foreach (given_used[i])
      if (!given_used[i]) $fatal(1, "sar_core_model: %s: unknown parameter %s", file, given_name[i]);
    if (common_point[0] == common_point[1] || common_point[1] == common_point[2] || common_point[0] == common_point[2])
      $fatal(1, "sar_core_model: %s: the three common modes must differ", file);

    // Seed the generator
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", setting)) setting = 1;
    noise_on = setting != 0;
    state = 64'(seed) + 64'h9e37_79b9_7f4a_7c15;
    state = (state ^ (state >> 30)) * 64'hbf58_476d_1ce4_e5b9;
    state = (state ^ (state >> 27)) * 64'h94d0_49bb_1331_11eb;
    state = state ^ (state >> 31);
    if (state == 0) state = 64'd1;
  end

  // Draw a standard normal value (xorshift64* and Box-Muller)
  function automatic real uniform();
    real value;
    state = state ^ (state >> 12);
    state = state ^ (state << 25);
    state = state ^ (state >> 27);
    value = (state * 64'h2545_f491_4f6c_dd1d) >> 11;
    return (value + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    real radius, angle;
    if (!noise_on) return 0.0;
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    return radius * $cos(angle);
  endfunction

  // Sampled error of the switch against input and slope, e = c0 + c1 v + c2 v^2 + c3 v^3 + s (k0 + k1 v + k2 v^2)
  // The slope term is the tracking lag and the turn-off delay, each changing with the input.
  function automatic real sampled_error(input int side, input real v, input real s);
    return switch_error[side][0] + v * (switch_error[side][1] + v * (switch_error[side][2] + v * switch_error[side][3]))
           + s * (switch_slope[side][0] + v * (switch_slope[side][1] + v * switch_slope[side][2]));
  endfunction

  // Step gains summed over the parts moved since sampling
  function automatic real moved(input int side, input logic [42:0] dac);
    real total;
    total = 0.0;
    for (int i = 0; i < PARTS; i++)
      if (dac[i] != sampled[side][i]) total += dac[i] ? gain[side][i] : -gain[side][i];
    return total;
  endfunction

  // Comparator offset, quadratic through the three common modes
  function automatic real offset(input real common);
    real total, term;
    total = 0.0;
    for (int j = 0; j < 3; j++) begin
      term = offset_point[j];
      for (int k = 0; k < 3; k++)
        if (k != j) term *= (common - common_point[k]) / (common_point[j] - common_point[k]);
      total += term;
    end
    return total;
  endfunction

  // Hold the inputs on the top plates
  // An edge out of x at time zero is not a sampling edge, so sampling waits for smp to have been high. Every
  // draw is a statement of its own, because the order of calls within one expression is not defined and the
  // same seed must give the same codes in Verilator and Icarus.
  logic tracked = 1'b0;

  always @(posedge smp) tracked = 1'b1;

  always @(negedge smp) begin
    if (tracked) begin
      held[P] = vinp + sampled_error(P, vinp, vinp_slope);
      held[P] += ktc[P] * gaussian();
      held[N] = vinn + sampled_error(N, vinn, vinn_slope);
      held[N] += ktc[N] * gaussian();
      sampled[P] = dac_p;
      sampled[N] = dac_n;
      holding = 1'b1;
    end
  end

  // Top plate of one side
  function automatic real top(input int side);
    if (smp || !holding) return side == P ? vinp : vinn;
    return held[side] + (vref - vss) * moved(side, side == P ? dac_p : dac_n);
  endfunction

  // Decide on the rising edge of cmp_clk and hold until the next one
  always @(posedge cmp_clk) begin : decide
    real top_p, top_n, common, difference;
    if (holding) begin
      top_p = top(P);
      top_n = top(N);
      common = (top_p + top_n) / 2.0;
      difference = top_p - top_n - offset(common);
      difference += noise * gaussian();
      cmp_p <= difference > 0.0;
      cmp_n <= !(difference > 0.0);
    end
  end

endmodule
