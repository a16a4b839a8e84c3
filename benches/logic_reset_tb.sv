// Controller reset test

`timescale 1ps/1fs

module logic_reset_tb;

  localparam real ClockHz = 150.0e6;
  localparam int  ResetCycles = 4;
  localparam int  RunCycles = 24;
  localparam int  Width = 32;

  real         period = 1.0e12 / ClockHz;
  real         quarter = 1.0e12 / ClockHz / 4.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        tm;
  logic [9:0]  tm_code;
  logic        cmp;
  logic        sample;
  logic        cmp_en;
  logic [8:0]  dac_p;
  logic [8:0]  dac_n;
  logic [9:0]  data;
  logic        valid;
  logic        bit_line;

  logic [Width - 1:0] outputs;
  logic [Width - 1:0] unknown = '0;
  int          seed = 5;
  int          clocks = 0;
  int          checks = 0;

  sar_ctrl controller (
    .clk, .rst_n, .tm, .tm_code, .cmp, .sample, .cmp_en, .dac_p, .dac_n, .data, .valid,
    .\bit (bit_line)
  );

  assign outputs = {sample, cmp_en, dac_p, dac_n, data, valid, bit_line};

  // Run the bit clock
  initial forever #(period / 2.0) clk = ~clk;

  // Stop a run that outlasts its plan
  always @(posedge clk) begin
    clocks++;
    if (clocks > ResetCycles + RunCycles + 2)
      $fatal(1, "logic_reset_tb: no end after %0d clock cycles", clocks);
  end

  // Name one output bit
  function automatic string bit_name(input int position);
    if (position == 31) return "sample";
    if (position == 30) return "cmp_en";
    if (position >= 21) return $sformatf("dac_p[%0d]", position - 21);
    if (position >= 12) return $sformatf("dac_n[%0d]", position - 12);
    if (position >= 2)  return $sformatf("data[%0d]", position - 2);
    if (position == 1)  return "valid";
    return "bit";
  endfunction

  // Mark every output bit that is X or Z
  task automatic check_outputs();
    checks++;
    for (int position = 0; position < Width; position++)
      if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1)
        unknown[position] = 1'b1;
  endtask

  task automatic scramble_inputs();
    tm = $random(seed);
    tm_code = $random(seed);
    cmp = $random(seed);
  endtask

  initial begin
    int count;

    // hold reset, first with unknown inputs
    $display("logic_reset_tb: reset held for %0d cycles from power-up, inputs unknown in the first", ResetCycles);
    tm = 1'bx;
    tm_code = 10'bx;
    cmp = 1'bx;
    @(posedge clk);
    #(quarter);
    @(negedge clk);
    #(quarter);
    repeat (ResetCycles - 1) begin
      @(posedge clk);
      #(quarter);
      scramble_inputs();
      @(negedge clk);
      #(quarter);
      scramble_inputs();
    end

    // check at the end of reset
    check_outputs();

    // release and run two frames with changing inputs
    $display("logic_reset_tb: released for %0d cycles", RunCycles);
    rst_n = 1'b1;
    repeat (RunCycles) begin
      @(posedge clk);
      #(quarter);
      check_outputs();
      scramble_inputs();
      @(negedge clk);
      #(quarter);
      check_outputs();
      scramble_inputs();
    end

    // report
    count = 0;
    for (int position = Width - 1; position >= 0; position--)
      if (unknown[position]) begin
        $display("logic_reset_tb: %s unknown after reset", bit_name(position));
        count++;
      end
    $display("logic_reset_tb: %0d output bits checked at %0d points", Width, checks);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
