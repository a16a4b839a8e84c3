// Controller bench around the lane model

`timescale 1ps/1fs

module logic_tb;

  localparam int         Cycles = 12;
  localparam int         Codes = 1024;
  localparam int         MaxFrames = 4096;
  localparam int         ResetEdges = 3;
  localparam real        ClockHz = 150.0e6;
  localparam logic [8:0] SamplingState = 9'b0_1111_1111;

  real        period = 1.0e12 / ClockHz;
  real        quarter = 1.0e12 / ClockHz / 4.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       tm = 1'b0;
  logic [9:0] tm_code = 10'd0;
  real        vin_p = 0.55;
  real        vin_n = 0.55;
  real        slope_p = 0.0;
  real        slope_n = 0.0;
  logic       sample;
  logic       cmp_en;
  logic [8:0] dac_p;
  logic [8:0] dac_n;
  logic [9:0] data;
  logic       valid;
  logic       bit_line;
  real        top_p;
  real        top_n;

  adc_model lane (
    .clk, .rst_n, .tm, .tm_code, .vin_p, .vin_n, .slope_p, .slope_n,
    .sample, .cmp_en, .dac_p, .dac_n, .data, .valid, .\bit (bit_line), .top_p, .top_n
  );

  // Model terms
  real        common_mode;
  real        step_p [0:8];
  real        step_n [0:8];
  real        poly_p [0:3];
  real        poly_n [0:3];

  // Transfer of the array equations
  logic [8:0] replay_p [0:9];
  logic [8:0] replay_n [0:9];
  real        centre [0:Codes - 1];
  logic [8:0] edge_p [0:Codes - 1];
  logic [8:0] edge_n [0:Codes - 1];
  logic [8:0] captured_p [0:Codes - 1];
  logic [8:0] captured_n [0:Codes - 1];
  bit         captured [0:Codes - 1];

  // Frame plan
  int         plan_count = 0;
  int         plan_resets = 0;
  bit         plan_test [0:MaxFrames - 1];
  logic [9:0] plan_code [0:MaxFrames - 1];
  real        plan_level [0:MaxFrames - 1];
  int         plan_expect [0:MaxFrames - 1];
  bit         plan_junk [0:MaxFrames - 1];
  int         plan_reset [0:MaxFrames - 1];
  string      plan_title [0:MaxFrames - 1];

  // Expected frame, indexed by bit
  logic       expected_decision [0:9];
  logic [8:0] expected_p [0:9];
  logic [8:0] expected_n [0:9];
  logic [9:0] expected_data;
  bit         previous_complete = 1'b0;
  logic [9:0] previous_data;
  logic       previous_last;

  // Run state
  int         frame = -1;
  int         cycle = -1;
  int         failures = 0;
  int         seed = 11;
  int         clocks = 0;
  int         clock_limit = 0;
  real        rising [0:Cycles - 1];
  real        falling [0:Cycles - 1];
  int         sample_rises = 0;
  int         sample_falls = 0;
  real        sample_rise_time = -1.0;
  real        sample_fall_time = -1.0;
  int         comparator_pulses = 0;

  // Run the bit clock
  initial forever #(period / 2.0) clk = ~clk;

  // Stop a run that outlasts its plan
  always @(posedge clk) begin
    clocks++;
    if (clocks > clock_limit)
      $fatal(1, "logic_tb: no end after %0d clock cycles", clocks);
  end

  // Log SAMPLE edges and comparator clocks
  // Each edge has its own process, so both edges of a zero-width pulse are seen.
  always @(posedge sample) begin
    sample_rises++;
    sample_rise_time = $realtime;
  end

  always @(negedge sample) begin
    sample_falls++;
    sample_fall_time = $realtime;
  end

  always @(negedge clk)
    if (cmp_en === 1'b1)
      comparator_pulses++;

  // Watch the two registers behind SAMPLE
  // Icarus merges a zero-width pulse within one time step, so a glitch cannot be seen on SAMPLE
  // itself. The rising-edge and falling-edge registers are watched instead, and they must never
  // change in the same step.
  real rise_register_change = -1.0;
  real fall_register_change = -1.0;

  always @(lane.controller.sample_rise) begin
    rise_register_change = $realtime;
    if (fall_register_change == $realtime)
      fail("both registers behind SAMPLE changed on one edge");
  end

  always @(lane.controller.sample_fall) begin
    fall_register_change = $realtime;
    if (rise_register_change == $realtime)
      fail("both registers behind SAMPLE changed on one edge");
  end

  task automatic clear_logs();
    sample_rises = 0;
    sample_falls = 0;
    sample_rise_time = -1.0;
    sample_fall_time = -1.0;
    comparator_pulses = 0;
  endtask

  // Report a failure
  // Only the first 200 are printed, because a broken controller fails on nearly every cycle.
  task automatic fail(input string message);
    failures++;
    if (failures <= 200)
      $display("FAIL at %0.3f ns, frame %0d cycle %0d: %s", $realtime / 1000.0, frame, cycle, message);
    else if (failures == 201)
      $display("FAIL lines after the 200th are counted only");
  endtask

  task automatic expect_level(input string name, input logic value, input logic expected);
    if (value !== expected)
      fail($sformatf("%s is %b, expected %b", name, value, expected));
  endtask

  task automatic expect_plates(input logic [8:0] plates_p, input logic [8:0] plates_n, input string what);
    if (dac_p !== plates_p || dac_n !== plates_n)
      fail($sformatf("plates P %b N %b, expected P %b N %b %s", dac_p, dac_n, plates_p, plates_n, what));
  endtask

  // Sampled top plate of one side
  function automatic real held(input bit negative, input real level);
    real x;
    if (negative) begin
      x = (common_mode - level / 2.0) - common_mode;
      return poly_n[0] + poly_n[1] * x + poly_n[2] * x * x + poly_n[3] * x * x * x;
    end
    x = (common_mode + level / 2.0) - common_mode;
    return poly_p[0] + poly_p[1] * x + poly_p[2] * x * x + poly_p[3] * x * x * x;
  endfunction

  // Top-plate difference with the plates in a given state
  function automatic real difference(input real level, input logic [8:0] plates_p, input logic [8:0] plates_n);
    real level_p;
    real level_n;
    level_p = held(1'b0, level);
    level_n = held(1'b1, level);
    for (int group = 0; group < 9; group++) begin
      level_p = level_p + step_p[group] * (real'(plates_p[group]) - real'(SamplingState[group]));
      level_n = level_n + step_n[group] * (real'(plates_n[group]) - real'(SamplingState[group]));
    end
    return level_p - level_n;
  endfunction

  // Shift of the top-plate difference from the sampling state
  function automatic real plate_shift(input logic [8:0] plates_p, input logic [8:0] plates_n);
    real shift;
    shift = 0.0;
    for (int group = 0; group < 9; group++)
      shift = shift + step_p[group] * (real'(plates_p[group]) - real'(SamplingState[group]))
              - step_n[group] * (real'(plates_n[group]) - real'(SamplingState[group]));
    return shift;
  endfunction

  // Switch the plates after the decision on one bit
  function automatic logic [17:0] switched(input int position, input logic decision, input logic [17:0] plates);
    logic [8:0] plates_p;
    logic [8:0] plates_n;
    {plates_p, plates_n} = plates;
    if (position == 9) begin
      if (decision)
        plates_n[8] = 1'b1;
      else
        plates_p[8] = 1'b1;
    end else if (position > 0) begin
      if (decision)
        plates_p[position - 1] = 1'b0;
      else
        plates_n[position - 1] = 1'b0;
    end
    return {plates_p, plates_n};
  endfunction

  // Replay a normal conversion on the array equations
  function automatic logic [9:0] replay(input real level);
    logic [17:0] plates;
    logic [9:0]  code;
    plates = {SamplingState, SamplingState};
    for (int position = 9; position >= 0; position--) begin
      {replay_p[position], replay_n[position]} = plates;
      code[position] = difference(level, plates[17:9], plates[8:0]) > 0.0;
      plates = switched(position, code[position], plates);
    end
    return code;
  endfunction

  // Plates of a normal conversion deciding the edge below a code
  function automatic logic [17:0] edge_plates(input logic [9:0] code);
    logic [17:0] plates;
    plates = {SamplingState, SamplingState};
    for (int position = 9; position > 0 && (code & ((10'd1 << position) - 10'd1)) != 10'd0; position--)
      plates = switched(position, code[position], plates);
    return plates;
  endfunction

  // Input that gives a top-plate difference in the sampling state
  function automatic real input_for(input real target);
    real low;
    real high;
    real middle;
    low = -3.0;
    high = 3.0;
    repeat (80) begin
      middle = (low + high) / 2.0;
      if (difference(middle, SamplingState, SamplingState) < target)
        low = middle;
      else
        high = middle;
    end
    return (low + high) / 2.0;
  endfunction

  // Cycle in which a normal conversion decides the edge below a code
  function automatic int decisive_cycle(input logic [9:0] code);
    for (int position = 0; position < 10; position++)
      if (code[position])
        return 11 - position;
    return 2;
  endfunction

  // Find the code centres and the held plates
  task automatic find_transfer();
    real edges [0:Codes];
    for (int code = 1; code < Codes; code++) begin
      {edge_p[code], edge_n[code]} = edge_plates(code);
      edges[code] = -plate_shift(edge_p[code], edge_n[code]);
    end
    {edge_p[0], edge_n[0]} = {SamplingState, SamplingState};
    edges[0] = edges[1] - (edges[2] - edges[1]);
    edges[Codes] = edges[Codes - 1] + (edges[Codes - 1] - edges[Codes - 2]);
    for (int code = 0; code < Codes; code++) begin
      centre[code] = input_for((edges[code] + edges[code + 1]) / 2.0);
      if (replay(centre[code]) != code)
        fail($sformatf("the replayed transfer gives %0d at the centre of code %0d (%0.6f V)",
                       replay(centre[code]), code, centre[code]));
    end
  endtask

  // Read the model terms
  task automatic read_terms();
    common_mode = model_params::get("cm_v");
    for (int group = 0; group < 9; group++) begin
      step_p[group] = model_params::get($sformatf("array.p.step%0d", group));
      step_n[group] = model_params::get($sformatf("array.n.step%0d", group));
    end
    for (int k = 0; k < 4; k++) begin
      poly_p[k] = model_params::get($sformatf("sampler.p.c%0d", k));
      poly_n[k] = model_params::get($sformatf("sampler.n.c%0d", k));
    end

    if (!model_params::noiseless())
      fail("the model must run with +noiseless");
    if (model_params::get("comparator.noise_v") != 0.0)
      fail("comparator.noise_v must be zero for an exact transfer");
    for (int k = 0; k < 10; k++)
      if (model_params::get($sformatf("comparator.offset%0d", k)) != 0.0)
        fail($sformatf("comparator.offset%0d must be zero for an exact transfer", k));
    for (int side = 0; side < 2; side++)
      for (int way = 0; way < 2; way++) begin
        string name;
        name = $sformatf("leakage.%s.%s_per_s", side ? "n" : "p", way ? "below" : "above");
        if (model_params::get(name) != 0.0)
          fail($sformatf("%s must be zero for an exact transfer", name));
      end
  endtask

  // Add a frame to the plan
  task automatic add_frame(input bit test, input int code, input real level, input int expected,
                           input bit junk, input int reset_cycle, input string title);
    if (plan_count == MaxFrames)
      $fatal(1, "logic_tb: more than %0d frames planned", MaxFrames);
    plan_test[plan_count] = test;
    plan_code[plan_count] = code;
    plan_level[plan_count] = level;
    plan_expect[plan_count] = expected;
    plan_junk[plan_count] = junk;
    plan_reset[plan_count] = reset_cycle;
    plan_title[plan_count] = title;
    if (reset_cycle >= 0)
      plan_resets++;
    plan_count++;
  endtask

  // Plan the frames
  task automatic plan_frames();
    int code;
    int reset_cycles [0:5] = '{0, 1, 2, 3, 6, 11};
    real beyond [0:5] = '{0.90, -0.90, 0.95, -0.95, 1.2, -1.2};

    // sweep every code
    for (code = 0; code < Codes; code++) begin
      add_frame(1'b0, 0, centre[code], code, 1'b0, -1,
                code == 0 ? "every code in a normal frame and in two test frames" : "");
      add_frame(1'b1, code, centre[code], -1, 1'b0, -1, "");
      add_frame(1'b1, code, centre[code == 0 ? Codes - 1 : code - 1], -1, 1'b0, -1, "");
    end

    // change TM and TM_CODE within frames
    for (int k = 0; k < 32; k++) begin
      code = $unsigned($random(seed)) % Codes;
      add_frame(k % 2, $unsigned($random(seed)) % Codes, centre[code], (k % 2) ? -1 : code, 1'b1, -1,
                k == 0 ? "TM and TM_CODE changed within frames" : "");
    end

    // drive beyond full scale
    foreach (beyond[k])
      add_frame(1'b0, 0, beyond[k], beyond[k] > 0.0 ? Codes - 1 : 0, 1'b0, -1,
                k == 0 ? "inputs beyond full scale" : "");

    // cut frames with a reset
    foreach (reset_cycles[k]) begin
      add_frame(1'b0, 0, centre[700 - 37 * k], 700 - 37 * k, 1'b0, reset_cycles[k],
                k == 0 ? "resets within frames" : "");
      add_frame(1'b0, 0, centre[300 + 53 * k], 300 + 53 * k, 1'b0, -1, "");
    end
    add_frame(1'b1, 768, centre[767], -1, 1'b0, 7, "");
    add_frame(1'b1, 3, centre[3], -1, 1'b0, -1, "");
    add_frame(1'b0, 0, centre[200], 200, 1'b0, -1, "");

    // end with a reset after the last frame's VALID
    add_frame(1'b0, 0, centre[512], 512, 1'b0, 1, "");
  endtask

  // Set up the expected frame
  task automatic prepare(input int index);
    logic [9:0] code;
    logic       held_decision;
    if (!plan_test[index]) begin
      expected_data = replay(plan_level[index]);
      for (int position = 0; position < 10; position++) begin
        expected_p[position] = replay_p[position];
        expected_n[position] = replay_n[position];
        expected_decision[position] = expected_data[position];
      end
      if (plan_expect[index] >= 0 && expected_data != plan_expect[index])
        fail($sformatf("the replayed transfer gives %0d at %0.6f V, expected %0d",
                       expected_data, plan_level[index], plan_expect[index]));
    end else begin
      code = plan_code[index];
      expected_data[9] = difference(plan_level[index], SamplingState, SamplingState) > 0.0;
      held_decision = difference(plan_level[index], edge_p[code], edge_n[code]) > 0.0;
      expected_p[9] = SamplingState;
      expected_n[9] = SamplingState;
      for (int position = 0; position < 9; position++) begin
        expected_p[position] = edge_p[code];
        expected_n[position] = edge_n[code];
        expected_data[position] = held_decision;
      end
      for (int position = 0; position < 10; position++)
        expected_decision[position] = expected_data[position];
    end
  endtask

  // Set TM and TM_CODE for a frame
  task automatic set_mode(input int index);
    if (index < plan_count) begin
      tm = plan_test[index];
      tm_code = plan_code[index];
    end else begin
      tm = 1'b0;
      tm_code = 10'd0;
    end
  endtask

  // Check the outputs in one half of a cycle
  task automatic check_half(input int index, input bit second);
    logic [9:0] code;
    expect_level("SAMPLE", sample, cycle == 1 || (cycle == 0 && second));
    expect_level("CMP_EN", cmp_en, cycle >= 2);
    expect_level("VALID", valid, cycle == 0 && previous_complete);

    if (cycle == 0 && previous_complete) begin
      if (data !== previous_data)
        fail($sformatf("DATA is %0d with VALID, expected %0d", data, previous_data));
      expect_level("BIT", bit_line, previous_last);
    end
    if (cycle >= 3)
      expect_level("BIT", bit_line, expected_decision[12 - cycle]);

    if (cycle < 2)
      expect_plates(SamplingState, SamplingState, "(sampling state)");
    else if (plan_test[index])
      expect_plates(expected_p[11 - cycle], expected_n[11 - cycle], $sformatf("(held code %0d)", plan_code[index]));
    else
      expect_plates(expected_p[11 - cycle], expected_n[11 - cycle], "(normal conversion)");

    // compare the held plates with a normal conversion
    if (second)
      return;
    code = plan_test[index] ? plan_code[index] : plan_expect[index];
    if (!plan_test[index] && plan_expect[index] >= 0 && cycle == decisive_cycle(code)) begin
      captured_p[code] = dac_p;
      captured_n[code] = dac_n;
      captured[code] = 1'b1;
    end
    if (plan_test[index] && cycle == 3) begin
      if (!captured[code])
        fail($sformatf("no normal conversion of code %0d was run before its test frame", code));
      else
        expect_plates(captured_p[code], captured_n[code],
                      $sformatf("(normal conversion deciding the edge below %0d)", code));
    end
  endtask

  // Check the reset state
  task automatic check_reset();
    expect_level("SAMPLE in reset", sample, 1'b0);
    expect_level("CMP_EN in reset", cmp_en, 1'b0);
    expect_level("VALID in reset", valid, 1'b0);
    expect_plates(SamplingState, SamplingState, "(sampling state in reset)");
  endtask

  // Hold reset with changing inputs, then release it before a frame
  task automatic hold_reset(input int next);
    cycle = -1;
    repeat (ResetEdges) begin
      @(posedge clk);
      #(quarter);
      check_reset();
      tm = $random(seed);
      tm_code = $random(seed);
      @(negedge clk);
      #(quarter);
      check_reset();
      tm = $random(seed);
      tm_code = $random(seed);
    end
    set_mode(next);
    clear_logs();
    previous_complete = 1'b0;
    rst_n = 1'b1;
  endtask

  // Check the frame's edges
  task automatic check_edges();
    if (sample_rises != 1 || sample_rise_time != falling[0])
      fail($sformatf("SAMPLE rose %0d times, last at %0.3f ns, expected once at %0.3f ns",
                     sample_rises, sample_rise_time / 1000.0, falling[0] / 1000.0));
    if (sample_falls != 1 || sample_fall_time != rising[2])
      fail($sformatf("SAMPLE fell %0d times, last at %0.3f ns, expected once at %0.3f ns",
                     sample_falls, sample_fall_time / 1000.0, rising[2] / 1000.0));
    if (comparator_pulses != 10)
      fail($sformatf("%0d falling clock edges with CMP_EN, expected 10", comparator_pulses));
  endtask

  // Run one frame
  task automatic run_frame(input int index);
    frame = index;
    if (plan_title[index] != "")
      $display("logic_tb: %s", plan_title[index]);
    prepare(index);

    for (cycle = 0; cycle < Cycles; cycle++) begin
      @(posedge clk);
      rising[cycle] = $realtime;
      #(quarter);
      if (cycle == 0) begin
        vin_p = common_mode + plan_level[index] / 2.0;
        vin_n = common_mode - plan_level[index] / 2.0;
      end
      check_half(index, 1'b0);
      if (cycle == plan_reset[index]) begin
        rst_n = 1'b0;
        hold_reset(index + 1);
        return;
      end

      @(negedge clk);
      falling[cycle] = $realtime;
      #(quarter);
      check_half(index, 1'b1);
      if (plan_junk[index] && cycle >= 1 && cycle <= 10) begin
        tm = $random(seed);
        tm_code = $random(seed);
      end else if (cycle == 11 || (!plan_junk[index] && cycle == 6)) begin
        set_mode(index + 1);
      end
    end

    cycle = Cycles - 1;
    check_edges();
    clear_logs();
    previous_complete = 1'b1;
    previous_data = expected_data;
    previous_last = expected_decision[0];
  endtask

  // Run the plan from power-up
  initial begin
    read_terms();
    find_transfer();
    plan_frames();
    clock_limit = Cycles * plan_count + ResetEdges * (plan_resets + 1) + Cycles;
    $display("logic_tb: %0d frames planned, %0d of them cut by a reset", plan_count, plan_resets);

    $display("logic_tb: power-up reset");
    hold_reset(0);
    for (int index = 0; index < plan_count; index++)
      run_frame(index);

    $display("logic_tb: %0d frames run in %0d clock cycles", plan_count, clocks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
