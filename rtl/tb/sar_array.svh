// Ideal split-capacitor array shared by the controller's testbenches; included inside the testbench module,
// which defines PARTS.

  // Units of each part, with C128 at 13 to 26 and C256 at 27 to 42
  function automatic int units(input int index);
    int position;
    if (index == 0) return 1;
    if (index <= 12) return 1 << ((index - 1) / 2);
    position = index < 27 ? (index - 13) % 7 : (index - 27) % 8;
    return position == 0 ? 1 : 1 << (position - 1);
  endfunction

  // Parts at vref while sampling: the a-halves and their parts
  function automatic logic is_a(input int index);
    if (index >= 1 && index <= 12) return index % 2 == 1;
    return (index >= 13 && index <= 19) || (index >= 27 && index <= 34);
  endfunction

  function automatic logic [42:0] sampling_state();
    logic [42:0] state;
    for (int i = 0; i < PARTS; i++) state[i] = is_a(i);
    return state;
  endfunction

  localparam logic [42:0] SAMPLE = sampling_state();

  int part_units[PARTS];

  initial foreach (part_units[i]) part_units[i] = units(i);

  // Charge moved onto one top plate since sampling, in units
  function automatic int moved_units(input logic [42:0] dac);
    int total;
    total = 0;
    for (int i = 0; i < PARTS; i++)
      if (dac[i] != SAMPLE[i]) total += SAMPLE[i] ? -part_units[i] : part_units[i];
    return total;
  endfunction
