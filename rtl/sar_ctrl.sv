// SAR controller with split-capacitor CRS switching

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        crs_en,
    input  logic        cmp_p,
    input  logic        cmp_n,
    output logic        smp,
    output logic        cmp_clk,
    output logic [42:0] dac_p,
    output logic [42:0] dac_n,
    output logic [9:0]  code,
    output logic        valid
);

  // The count runs one cycle behind the frame cycle (cycle 15 is count 14).
  // The drivers return to the sampling state in the hold cycle, while both
  // switches are still off, so each top plate floats back to its sample.
  // Returning them in cycle 0, with the switch on, kicked a plate at 0.05 V
  // down to -0.46 V, because the 200 ohm source can't follow a driver edge.
  // The C256 parts return at the start of the hold cycle and the rest on its
  // falling edge. Returning all at once took a plate sampled at 0 V down to
  // -0.24 V for a nanosecond, 1.56 V across a switch whose input sat at vdd;
  // in two steps the dip is 8 to 14 times shallower.
  localparam logic [3:0] HOLD_COUNT     = 4'd14;
  localparam logic [3:0] TRACK_COUNT    = 4'd15;
  localparam logic [3:0] LAST_TRACK     = 4'd3;
  localparam logic [3:0] FIRST_DECISION = 4'd4;
  localparam logic [3:0] LAST_STEP      = 4'd12;
  localparam logic [3:0] LAST_DECISION  = 4'd13;

  // a-halves and their parts at vref, the rest at vss
  localparam logic [42:0] SAMPLE = {8'h00, 8'hff, 7'h00, 7'h7f, 13'b0_1010_1010_1010};

  logic [3:0] count;
  logic [3:0] count_next;
  logic       track;
  logic       window;
  logic       live, late, live_late;
  logic [9:1] decision;
  logic [4:1] first_decisions;
  logic [9:5] last_decisions;
  logic [9:1] done, done_late;
  logic [42:0] moved_p, moved_n, late_p, late_n;
  logic       first_clk, last_clk, code_clk;
  logic       decide_first, decide_last, load_code;

  assign count_next = count + 4'd1;

  // Sequence the frame
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= HOLD_COUNT;
      track  <= 1'b0;
      window <= 1'b0;
      valid  <= 1'b0;
    end else if (!en) begin
      count  <= HOLD_COUNT;
      track  <= 1'b0;
      window <= 1'b0;
      valid  <= 1'b0;
    end else begin
      count  <= count_next;
      track  <= count_next == TRACK_COUNT || count_next <= LAST_TRACK;
      window <= count_next >= FIRST_DECISION && count_next <= LAST_DECISION;
      valid  <= count == LAST_DECISION;
    end
  end

  // Stop tracking and the comparator at once in standby. The comparator
  // evaluates while clk is low, and window changes only while clk is high.
  assign smp     = track & en;
  assign cmp_clk = ~clk & window & en;

  // Gate the decision and code clocks. The decision register is clocked in
  // two groups, each only in its own decision cycles: 46 flip-flop clocks a
  // frame instead of 81, for one more gate. The last group's gate stays open
  // for the last decision too, so its falling edge in the hold cycle can
  // clock late.
  assign decide_first = count >= FIRST_DECISION && count <= FIRST_DECISION + 4'd3;
  assign decide_last  = count >= FIRST_DECISION + 4'd4 && count <= LAST_DECISION;
  assign load_code    = en && count == LAST_DECISION;

  sar_clock_gate first_gate (.clk, .enable(decide_first), .gated_clk(first_clk));
  sar_clock_gate last_gate (.clk, .enable(decide_last), .gated_clk(last_clk));
  sar_clock_gate code_gate (.clk, .enable(load_code), .gated_clk(code_clk));

  // Collect the decisions at fixed places; cmp_n only confirms the latch.
  // Decision k is written on the edge that lets the decode show step k, so a
  // standby or a reset leaves nothing stale in the decode.
  always_ff @(posedge first_clk or negedge rst_n)
    if (!rst_n) first_decisions <= '0;
    else
      for (int k = 1; k <= 4; k++)
        if (count == FIRST_DECISION + 4'(k - 1)) first_decisions[k] <= cmp_p;

  always_ff @(posedge last_clk or negedge rst_n)
    if (!rst_n) last_decisions <= '0;
    else
      for (int k = 5; k <= 9; k++)
        if (count == FIRST_DECISION + 4'(k - 1)) last_decisions[k] <= cmp_p;

  assign decision = {last_decisions, first_decisions};

  // Register the code once a frame
  always_ff @(posedge code_clk or negedge rst_n) begin
    if (!rst_n) code <= '0;
    else code <= {decision[1], decision[2], decision[3], decision[4], decision[5], decision[6], decision[7],
                  decision[8], decision[9], cmp_p};
  end

  // Mark the steps made so far; reset, standby, the hold cycle and tracking
  // decode none, apart from the parts below C256 in the first half of the
  // hold cycle
  assign live = en && count <= LAST_DECISION;

  // Keep the steps of the parts below C256 until the falling edge of the hold
  // cycle. late is set on the falling edge of the last decision cycle and
  // cleared on that of the hold cycle; valid marks a hold cycle that ends a
  // conversion, so a late left set by a standby shows nothing.
  always_ff @(negedge last_clk or negedge rst_n)
    if (!rst_n) late <= 1'b0;
    else late <= live;

  assign live_late = live || (late && valid && en);

  always_comb
    for (int k = 1; k <= 9; k++) begin
      done[k]      = live && count >= FIRST_DECISION + 4'(k);
      done_late[k] = live_late && count >= FIRST_DECISION + 4'(k);
    end

  // Decode the parts that one side has moved away from the sampling state.
  // Step k follows decision k and moves 2^(9-k) units a side, and higher[k]
  // is set where this side was higher at decision k. With CRS the side that
  // led at the first decision only lowers a-parts and the other only raises
  // b-parts. A step whose decision differs from the first always reverses a
  // part of its size, in C128 if the second step moved C128 and in C256
  // otherwise, and the one-unit step then lowers C2b or the second one-unit
  // b-part on the side that trailed. Plain switching never reverses.
  function automatic logic [42:0] moved_parts(input logic crs, input logic [9:1] higher, input logic [9:1] done);
    logic [9:1]  back;
    logic        lead, own_a, own_b, in_256;
    logic [6:0]  back_128a, back_128b;
    logic [7:0]  back_256a, back_256b;
    logic [42:0] moved;

    lead  = higher[1];
    own_a = !crs || lead;
    own_b = !crs || !lead;
    in_256 = higher[2] ^ lead;
    back = '0;
    for (int k = 2; k <= 9; k++) back[k] = crs && done[k] && (higher[k] ^ lead);

    // Reverse by part size, one-unit parts at the lower index first
    back_128a = {back[3], back[4], back[5], back[6], back[7], 1'b0, back[8]};
    back_128b = back_128a | {5'b0, back[9] && back[8], 1'b0};
    back_256a = {back[2], back_128a & {7{in_256}}};
    back_256b = {back[2], back_128b & {7{in_256}}};

    moved = '0;
    moved[0] = done[9] && !higher[9] && own_b;
    for (int e = 1; e <= 6; e++) begin
      moved[2*e-1] = done[9-e] && higher[9-e] && own_a;
      moved[2*e]   = done[9-e] && !higher[9-e] && own_b && !(e == 1 && back[9]);
    end
    moved[19:13] = {7{done[2] && higher[2] && own_a}} & ~back_128a;
    moved[26:20] = {7{done[2] && !higher[2] && own_b}} & ~back_128b;
    moved[34:27] = {8{done[1] && higher[1]}} & ~back_256a;
    moved[42:35] = {8{done[1] && !higher[1]}} & ~back_256b;
    return moved;
  endfunction

  // The C256 parts follow done, the rest done_late. Decoding them apart keeps
  // late out of the C256 controls, which must settle after the rising edge.
  assign moved_p = moved_parts(crs_en, decision, done);
  assign moved_n = moved_parts(crs_en, ~decision, done);
  assign late_p  = moved_parts(crs_en, decision, done_late);
  assign late_n  = moved_parts(crs_en, ~decision, done_late);
  assign dac_p   = SAMPLE ^ {moved_p[42:27], late_p[26:0]};
  assign dac_n   = SAMPLE ^ {moved_n[42:27], late_n[26:0]};

endmodule
