// SAR controller with split-capacitor CRS switching

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp_p,
    input  logic        cmp_n,
    output logic        smp,
    output logic        cmp_clk,
    output logic [42:0] dac_p,
    output logic [42:0] dac_n,
    output logic [9:0]  code,
    output logic        valid
);

  localparam int LAST_TRACK   = 4;
  localparam int FIRST_DECIDE = 5;
  localparam int LAST_DECIDE  = 14;
  localparam int HOLD         = 15;

  // dac index of each group
  localparam int C1    = 0;
  localparam int C2A   = 1;
  localparam int C2B   = 2;
  localparam int C128A = 13;
  localparam int C128B = 20;
  localparam int C256A = 27;
  localparam int C256B = 35;

  // a-halves and their parts at vref, the rest at vss
  localparam logic [42:0] SAMPLE = {8'h00, 8'hff, 7'h00, 7'h7f, 13'b0_1010_1010_1010};

  logic [3:0]  cycle;
  logic [3:0]  cycle_next;
  logic        window;
  logic [8:0]  decisions;
  logic [3:0]  shift;
  logic        decision;
  logic [42:0] p_high_p, p_high_n, n_high_p, n_high_n;
  logic [42:0] step_p, step_n;

  // cmp_n only confirms the latch; the decision is cmp_p
  assign decision = cmp_p;

  assign cycle_next = cycle + 4'd1;

  // weight of the step that follows decision (cycle - 4): 2^shift units
  assign shift = 4'(LAST_DECIDE - 1) - cycle;

  // Pick the part of 2^size units in the split half at base that has moved
  // away from its sampling state, as a one-hot mask. Of the two one-unit
  // parts, the one at the lower index is taken first.
  function automatic logic [42:0] moved_part(input logic [42:0] dac, input int base, input int parts,
                                             input int size, input logic moved);
    logic [42:0] mask;
    mask = '0;
    if (size == 0) begin
      if (dac[base] == moved) mask[base] = 1'b1;
      else if (dac[base+1] == moved) mask[base+1] = 1'b1;
    end else if (size + 1 < parts && dac[base+size+1] == moved) begin
      mask[base+size+1] = 1'b1;
    end
    return mask;
  endfunction

  // Pick the a-half or the b-half of C(2^exponent) with every part
  function automatic logic [42:0] fresh_half(input int exponent, input logic b_half);
    logic [42:0] mask;
    mask = '0;
    if (exponent == 8) begin
      if (b_half) mask[C256B+7:C256B] = '1;
      else        mask[C256B-1:C256A] = '1;
    end else if (exponent == 7) begin
      if (b_half) mask[C256A-1:C128B] = '1;
      else        mask[C128B-1:C128A] = '1;
    end else begin
      mask[2*exponent-1+int'(b_half)] = 1'b1;
    end
    return mask;
  endfunction

  // Move the higher side down and the lower side up by one step. The C128
  // parts moved after the C256 parts, so they are reversed first, and in the
  // one-unit step C2 goes before both.
  function automatic logic [85:0] next_step(input logic [42:0] high, input logic [42:0] low,
                                            input logic [3:0] exponent);
    logic [42:0] lowered, raised;
    int          size;

    size = int'(exponent) - 1;

    if (exponent == 4'd0) begin
      lowered = high & (43'(1) << C2B);
      if (lowered == '0) lowered = moved_part(high, C128B, 7, 0, 1'b1);
      if (lowered == '0) lowered = moved_part(high, C256B, 8, 0, 1'b1);

      raised = ~low & (43'(1) << C2A);
      if (raised == '0) raised = moved_part(low, C128A, 7, 0, 1'b0);
      if (raised == '0) raised = moved_part(low, C256A, 8, 0, 1'b0);
      if (raised == '0) raised = 43'(1) << C1;
      if (lowered != '0) raised = '0;
    end else begin
      lowered = moved_part(high, C128B, 7, size, 1'b1);
      if (lowered == '0) lowered = moved_part(high, C256B, 8, size, 1'b1);
      if (lowered == '0) lowered = fresh_half(int'(exponent), 1'b0);

      raised = moved_part(low, C128A, 7, size, 1'b0);
      if (raised == '0) raised = moved_part(low, C256A, 8, size, 1'b0);
      if (raised == '0) raised = fresh_half(int'(exponent), 1'b1);
    end

    return {high & ~lowered, low | raised};
  endfunction

  // Work out both outcomes before the comparator fires, so that the late
  // decision only drives the final multiplexer
  assign {p_high_p, p_high_n} = next_step(dac_p, dac_n, shift);
  assign {n_high_n, n_high_p} = next_step(dac_n, dac_p, shift);
  assign step_p = decision ? p_high_p : n_high_p;
  assign step_n = decision ? p_high_n : n_high_n;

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

  // Reset and tracking keep the sampling state, so a reset in mid-conversion
  // returns each top plate to its sampled input
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac_p <= SAMPLE;
      dac_n <= SAMPLE;
    end else if (cycle == 4'(HOLD)) begin
      dac_p <= SAMPLE;
      dac_n <= SAMPLE;
    end else if (cycle >= 4'(FIRST_DECIDE) && cycle < 4'(LAST_DECIDE)) begin
      dac_p <= step_p;
      dac_n <= step_n;
    end
  end

  // Collect the decisions
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) decisions <= '0;
    else if (cycle >= 4'(FIRST_DECIDE) && cycle < 4'(LAST_DECIDE)) decisions <= {decisions[7:0], decision};
  end

  // Register the code once a frame
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code  <= '0;
      valid <= 1'b0;
    end else begin
      valid <= cycle == 4'(LAST_DECIDE);
      if (cycle == 4'(LAST_DECIDE)) code <= {decisions, decision};
    end
  end

endmodule
