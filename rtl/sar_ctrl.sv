// SAR controller with correlated reversed switching

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp_p,
    input  logic        cmp_n,
    output logic        smp,
    output logic        cmp_clk,
    output logic [23:0] dac_p,
    output logic [23:0] dac_n,
    output logic [9:0]  code,
    output logic        valid
);

  localparam int LAST_TRACK   = 4;
  localparam int FIRST_DECIDE = 5;
  localparam int LAST_DECIDE  = 14;
  localparam int HOLD         = 15;

  // dac index of each part
  localparam int C128_LOW = 7;
  localparam int C128_TOP = 14;
  localparam int C256_LOW = 15;
  localparam int C256_TOP = 23;

  logic [3:0]  cycle;
  logic [3:0]  cycle_next;
  logic        window;
  logic [9:0]  decisions;
  logic [3:0]  shift;
  logic        raised_128_p, raised_128_n;
  logic        raised_256_p, raised_256_n;

  logic [23:0] step_p, step_n;
  logic        step_128_p, step_128_n;
  logic        step_256_p, step_256_n;
  logic        decision;

  // cmp_n only confirms the latch; the decision is cmp_p
  assign decision = cmp_p;

  assign cycle_next = cycle + 4'd1;

  // weight of the step that follows decision (cycle - 4): 2^shift
  assign shift = 4'(LAST_DECIDE - 1) - cycle;

  // Return the index of the part of weight 2^s inside a split capacitor
  // whose lowest part sits at base, or -1 when that part is already at vss.
  function automatic int split_part(input logic [23:0] dac, input int base, input int s);
    int index;
    if (s == 0) begin
      if (dac[base + 1]) index = base + 1;
      else if (dac[base]) index = base;
      else index = -1;
    end else begin
      index = base + s + 1;
      if (!dac[index]) index = -1;
    end
    return index;
  endfunction

  // Raise the fresh capacitor of weight 2^s on one side
  function automatic logic [23:0] raise_fresh(input logic [23:0] dac, input int s);
    logic [23:0] result;
    result = dac;
    if (s == 8) result[C256_TOP:C256_LOW] = '1;
    else if (s == 7) result[C128_TOP:C128_LOW] = '1;
    else result[s] = 1'b1;
    return result;
  endfunction

  // Choose the next step: reverse on the higher side, else raise the lower side
  always_comb begin
    logic [23:0] high_dac, low_dac;
    logic        high_128, high_256;
    int          from_128, from_256, lowered;

    step_p = dac_p;
    step_n = dac_n;
    step_128_p = raised_128_p;
    step_128_n = raised_128_n;
    step_256_p = raised_256_p;
    step_256_n = raised_256_n;

    high_dac = decision ? dac_p : dac_n;
    low_dac  = decision ? dac_n : dac_p;
    high_128 = decision ? raised_128_p : raised_128_n;
    high_256 = decision ? raised_256_p : raised_256_n;

    from_128 = high_128 && shift < 7 ? split_part(high_dac, C128_LOW, int'(shift)) : -1;
    from_256 = high_256 && shift < 8 ? split_part(high_dac, C256_LOW, int'(shift)) : -1;

    // C128 is always raised after C256, so it is the most recent when both qualify
    lowered = from_128 >= 0 ? from_128 : from_256;

    if (lowered >= 0) begin
      high_dac[lowered] = 1'b0;
    end else begin
      low_dac = raise_fresh(low_dac, int'(shift));
    end

    if (decision) begin
      step_p = high_dac;
      step_n = low_dac;
      if (lowered < 0 && shift == 4'd7) step_128_n = 1'b1;
      if (lowered < 0 && shift == 4'd8) step_256_n = 1'b1;
    end else begin
      step_n = high_dac;
      step_p = low_dac;
      if (lowered < 0 && shift == 4'd7) step_128_p = 1'b1;
      if (lowered < 0 && shift == 4'd8) step_256_p = 1'b1;
    end
  end

  // Sequence the frame
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle  <= 4'(HOLD);
      smp    <= 1'b0;
      window <= 1'b0;
    end else begin
      cycle  <= cycle_next;
      smp    <= cycle_next <= 4'(LAST_TRACK);
      window <= cycle_next >= 4'(FIRST_DECIDE) && cycle_next <= 4'(LAST_DECIDE);
    end
  end

  // The comparator evaluates while clk is low; window changes only while clk is high
  assign cmp_clk = ~clk & window;

  // Take decisions and switch the array
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac_p        <= '0;
      dac_n        <= '0;
      raised_128_p <= 1'b0;
      raised_128_n <= 1'b0;
      raised_256_p <= 1'b0;
      raised_256_n <= 1'b0;
      decisions    <= '0;
    end else if (cycle == 4'(HOLD)) begin
      dac_p        <= '0;
      dac_n        <= '0;
      raised_128_p <= 1'b0;
      raised_128_n <= 1'b0;
      raised_256_p <= 1'b0;
      raised_256_n <= 1'b0;
    end else if (cycle >= 4'(FIRST_DECIDE) && cycle <= 4'(LAST_DECIDE)) begin
      decisions <= {decisions[8:0], decision};
      if (cycle != 4'(LAST_DECIDE)) begin
        dac_p        <= step_p;
        dac_n        <= step_n;
        raised_128_p <= step_128_p;
        raised_128_n <= step_128_n;
        raised_256_p <= step_256_p;
        raised_256_n <= step_256_n;
      end
    end
  end

  // Register the code once a frame
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= cycle == 4'(LAST_DECIDE);
      if (cycle == 4'(LAST_DECIDE)) code <= {decisions[8:0], decision};
    end
  end

endmodule
