// Bootstrapped sampling switch

`timescale 1ps/1fs

module sampler #(
  parameter string SIDE = "p",
  parameter int    SEED = 1
) (
  input  logic sample,
  input  real  vin,
  input  real  slope,
  output real  held
);

  localparam real Boltzmann = 1.380649e-23;

  real poly [0:3];
  real slope_gain [0:1];
  real common_mode;
  real ktc_sigma;
  int  seed = SEED;

  initial begin
    for (int k = 0; k < 4; k++)
      poly[k] = model_params::get($sformatf("sampler.%s.c%0d", SIDE, k));
    for (int k = 0; k < 2; k++)
      slope_gain[k] = model_params::get($sformatf("sampler.%s.d%0d", SIDE, k));
    common_mode = model_params::get("cm_v");

    // kT/C of the whole top-plate capacitance
    ktc_sigma = $sqrt(Boltzmann * (model_params::get("temp_c") + 273.15)
                      / model_params::get($sformatf("array.%s.top_cap_f", SIDE)));
    if (model_params::noiseless())
      ktc_sigma = 0.0;
    held = common_mode;
  end

  // Hold the input as the switch opens
  // The bench moves the input on the clock edge that drops SAMPLE, so the held value
  // is taken 1 fs later to read the input of that instant.
  always @(negedge sample) begin
    real x;
    #0.001;
    x = vin - common_mode;
    held = poly[0] + poly[1] * x + poly[2] * x * x + poly[3] * x * x * x
           + (slope_gain[0] + slope_gain[1] * x) * slope
           + ktc_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  end

endmodule
