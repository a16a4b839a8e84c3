// Model bench: sine, ramp and DC frames

`timescale 1ps/1fs

module model_tb;

  localparam int  Cycles = 12;
  localparam real Pi = 3.14159265358979;

  real        clock_hz = 150.0e6;
  real        period;
  real        common_mode = 0.55;
  real        amplitude;
  real        frequency;
  real        ramp_start;
  real        ramp_stop;
  localparam int  MaxLevels = 16384;
  real        dc_levels [0:MaxLevels-1];
  int         dc_count;
  int         frames;
  int         codes_written;
  int         edges;
  int         output_file;
  string      mode;
  string      path;
  string      inputs_path;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       tm = 1'b0;
  logic [9:0] tm_code = 10'd0;
  real        vin_p;
  real        vin_n;
  real        slope_p;
  real        slope_n;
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

  // Differential input and its slope at a time in seconds
  function automatic real level_at(input real seconds);
    int frame;
    if (mode == "sine")
      return amplitude * $sin(2.0 * Pi * frequency * seconds);
    if (mode == "ramp")
      return ramp_start + (ramp_stop - ramp_start) * seconds / (frames * Cycles * period * 1.0e-12);
    // A DC frame's level arrives at cycle 6 of the frame before, halfway through its
    // conversion, as in the transistor decks.
    frame = (edges + Cycles) / (2 * Cycles);
    if (frame >= dc_count)
      frame = dc_count - 1;
    return dc_levels[frame];
  endfunction

  function automatic real slope_at(input real seconds);
    if (mode == "sine")
      return 2.0 * Pi * frequency * amplitude * $cos(2.0 * Pi * frequency * seconds);
    if (mode == "ramp")
      return (ramp_stop - ramp_start) / (frames * Cycles * period * 1.0e-12);
    return 0.0;
  endfunction

  // Read the run's settings
  initial begin
    real dbfs;
    real cycles_in_record;
    int  handle;
    real level;

    if (!$value$plusargs("mode=%s", mode))
      $fatal(1, "model_tb: no +mode=sine|ramp|dc");
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "model_tb: no +out=FILE");
    void'($value$plusargs("fclk=%f", clock_hz));
    period = 1.0e12 / clock_hz;

    if (mode == "sine") begin
      if (!$value$plusargs("frames=%d", frames) || !$value$plusargs("cycles=%f", cycles_in_record)
          || !$value$plusargs("dbfs=%f", dbfs))
        $fatal(1, "model_tb: a sine needs +frames, +cycles and +dbfs");
      amplitude = 0.9 * $pow(10.0, dbfs / 20.0);
      frequency = cycles_in_record / frames * clock_hz / Cycles;
    end else if (mode == "ramp") begin
      if (!$value$plusargs("frames=%d", frames) || !$value$plusargs("start=%f", ramp_start)
          || !$value$plusargs("stop=%f", ramp_stop))
        $fatal(1, "model_tb: a ramp needs +frames, +start and +stop");
    end else if (mode == "dc") begin
      if (!$value$plusargs("inputs=%s", inputs_path))
        $fatal(1, "model_tb: dc frames need +inputs=FILE");
      handle = $fopen(inputs_path, "r");
      if (handle == 0)
        $fatal(1, "model_tb: cannot open %s", inputs_path);
      dc_count = 0;
      while ($fscanf(handle, "%f\n", level) == 1) begin
        if (dc_count == MaxLevels)
          $fatal(1, "model_tb: more than %0d inputs in %s", MaxLevels, inputs_path);
        dc_levels[dc_count] = level;
        dc_count++;
      end
      $fclose(handle);
      if (dc_count == 0)
        $fatal(1, "model_tb: no inputs in %s", inputs_path);
      frames = dc_count;
    end else begin
      $fatal(1, "model_tb: unknown mode %s", mode);
    end

    output_file = $fopen(path, "w");
    if (output_file == 0)
      $fatal(1, "model_tb: cannot write %s", path);
  end

  // Run the bit clock, with three cycles of reset
  initial begin
    #1;
    repeat (6) #(period / 2.0) clk = ~clk;
    rst_n = 1'b1;
    forever #(period / 2.0) clk = ~clk;
  end

  // Move the input on every clock edge
  // Edges count from the end of reset, from cycle 0 of the first frame.
  initial edges = -1;
  always @(clk) begin
    real seconds;
    if (rst_n)
      edges = edges + 1;
    seconds = $realtime * 1.0e-12;
    vin_p = common_mode + level_at(seconds) / 2.0;
    vin_n = common_mode - level_at(seconds) / 2.0;
    slope_p = slope_at(seconds) / 2.0;
    slope_n = -slope_at(seconds) / 2.0;
  end

  // Write each frame's code
  initial codes_written = 0;
  always @(posedge clk) begin
    if (valid) begin
      $fdisplay(output_file, "%0d", data);
      codes_written = codes_written + 1;
      if (codes_written == frames) begin
        $fclose(output_file);
        $finish;
      end
    end
  end

endmodule
