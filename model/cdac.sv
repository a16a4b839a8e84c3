// Top-plate capacitor array

`timescale 1ps/1fs

module cdac #(
  parameter string SIDE = "p",
  parameter string OTHER = "n"
) (
  input  logic       sample,
  input  logic       clk,
  input  logic [8:0] plates,
  input  logic [8:0] other_plates,
  input  real        held,
  input  real        vin,
  input  real        vin_other,
  output real        top
);

  real        step [0:8];
  real        coupling [0:8];
  real        leak_above;
  real        leak_below;
  real        droop;
  real        feedthrough;
  real        cross_feedthrough;
  real        held_vin;
  real        held_vin_other;
  real        last_time;
  logic [8:0] held_plates;
  logic [8:0] held_other;

  initial begin
    for (int group = 0; group < 9; group++) begin
      step[group] = model_params::get($sformatf("array.%s.step%0d", SIDE, group));
      coupling[group] = model_params::get($sformatf("array.%s.cross%0d", OTHER, group));
    end
    leak_above = model_params::get($sformatf("leakage.%s.above_per_s", SIDE));
    leak_below = model_params::get($sformatf("leakage.%s.below_per_s", SIDE));
    feedthrough = model_params::get($sformatf("array.%s.feedthrough", SIDE));
    cross_feedthrough = model_params::get($sformatf("array.%s.cross_feedthrough", SIDE));
    droop = 0.0;
    last_time = 0.0;
    held_vin = 0.0;
    held_vin_other = 0.0;
    held_plates = 9'b0_1111_1111;
    held_other = 9'b0_1111_1111;
  end

  // Start the hold as the switch opens
  always @(negedge sample) begin
    #0.001;
    held_plates = plates;
    held_other = other_plates;
    held_vin = vin;
    held_vin_other = vin_other;
    droop = 0.0;
    last_time = $realtime;
  end

  // Let the off switch leak toward the input
  // The droop is integrated on both clock edges, which are 3.3 ns apart. The largest
  // rate, at ff_1p32V_85C, moves a plate by about 2 uV a step, so Euler steps serve.
  always @(clk) begin
    real span;
    if (!sample) begin
      span = ($realtime - last_time) * 1.0e-12;
      if (top > vin)
        droop = droop - leak_above * (top - vin) * span;
      else
        droop = droop - leak_below * (top - vin) * span;
    end
    last_time = $realtime;
  end

  // Add each group's step to the held charge
  // The other side's steps reach this plate through the comparator's input devices. Both inputs'
  // moves since the hold reach it through the open switch and the replica fed from the other input.
  always @(sample or plates or held_plates or other_plates or held_other or held or droop or vin or vin_other) begin
    real level;
    if (sample) begin
      level = vin;
    end else begin
      level = held + droop + feedthrough * (vin - held_vin) + cross_feedthrough * (vin_other - held_vin_other);
      for (int group = 0; group < 9; group++)
        level = level + step[group] * (real'(plates[group]) - real'(held_plates[group]))
                + coupling[group] * (real'(other_plates[group]) - real'(held_other[group]));
    end
    top = level;
  end

endmodule
