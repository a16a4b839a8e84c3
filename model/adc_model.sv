// SAR lane model around the controller

`timescale 1ps/1fs

module adc_model (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tm,
  input  logic [9:0] tm_code,
  input  real        vin_p,
  input  real        vin_n,
  input  real        slope_p,
  input  real        slope_n,
  output logic       sample,
  output logic       cmp_en,
  output logic [8:0] dac_p,
  output logic [8:0] dac_n,
  output logic [9:0] data,
  output logic       valid,
  output logic       \bit ,
  output real        top_p,
  output real        top_n
);

  logic decision;
  real  held_p;
  real  held_n;

  sar_ctrl controller (
    .clk, .rst_n, .tm, .tm_code, .cmp(decision), .sample, .cmp_en,
    .dac_p, .dac_n, .data, .valid, .\bit (\bit )
  );

  sampler #(.SIDE("p"), .SEED(101)) sampler_p (.sample, .vin(vin_p), .slope(slope_p), .held(held_p));
  sampler #(.SIDE("n"), .SEED(202)) sampler_n (.sample, .vin(vin_n), .slope(slope_n), .held(held_n));

  cdac #(.SIDE("p"), .OTHER("n")) array_p (
    .sample, .clk, .plates(dac_p), .other_plates(dac_n), .held(held_p), .vin(vin_p), .vin_other(vin_n), .top(top_p)
  );
  cdac #(.SIDE("n"), .OTHER("p")) array_n (
    .sample, .clk, .plates(dac_n), .other_plates(dac_p), .held(held_n), .vin(vin_n), .vin_other(vin_p), .top(top_n)
  );

  comparator #(.SEED(303)) comparator (.clk, .en(cmp_en), .inp(top_p), .inn(top_n), .q(decision));

endmodule
