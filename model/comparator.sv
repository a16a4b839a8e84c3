// StrongARM comparator

`timescale 1ps/1fs

module comparator #(
  parameter int SEED = 3
) (
  input  logic clk,
  input  logic en,
  input  real  inp,
  input  real  inn,
  output logic q
);

  localparam int Points = 10;

  real levels [0:Points - 1];
  real offsets [0:Points - 1];
  real noise;
  int  seed = SEED;

  // Sort the measured offsets by common mode
  initial begin
    for (int k = 0; k < Points; k++) begin
      levels[k] = model_params::get($sformatf("comparator.cm%0d", k));
      offsets[k] = model_params::get($sformatf("comparator.offset%0d", k));
    end
    for (int i = 1; i < Points; i++)
      for (int j = i; j > 0 && levels[j] < levels[j - 1]; j--) begin
        real swap;
        swap = levels[j]; levels[j] = levels[j - 1]; levels[j - 1] = swap;
        swap = offsets[j]; offsets[j] = offsets[j - 1]; offsets[j - 1] = swap;
      end
    noise = model_params::get("comparator.noise_v");
    if (model_params::noiseless())
      noise = 0.0;
    q = 1'b0;
  end

  // Interpolate the offset at a common mode, held flat beyond the measured ones
  function automatic real offset_at(input real level);
    if (level <= levels[0])
      return offsets[0];
    for (int k = 1; k < Points; k++)
      if (level <= levels[k]) begin
        if (levels[k] - levels[k - 1] < 1.0e-9)
          return offsets[k];
        return offsets[k - 1] + (offsets[k] - offsets[k - 1])
               * (level - levels[k - 1]) / (levels[k] - levels[k - 1]);
      end
    return offsets[Points - 1];
  endfunction

  // Decide on the falling clock edge
  // The plates settle and leak on the same edge, so the decision is taken 2 fs later.
  always @(negedge clk) begin
    if (en) begin
      #0.002;
      q = (inp - inn - offset_at((inp + inn) / 2.0) + noise * $dist_normal(seed, 0, 1000000) / 1.0e6) > 0.0;
    end
  end

endmodule
