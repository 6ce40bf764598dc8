`timescale 1ns / 1ps

// after "A CMOS ISFET Interface Circuit With Dynamic Current Temperature Compensation
// Technique", Section II.B, with the values of the ISFET bench model
module pamtri_isfet #(
    parameter real ALPHA       = 0.9,
    parameter real V0          = 0.1,
    parameter real DRIFT       = -2.7e-3,
    parameter real TEMPERATURE = 27.0
) (
    input  real vre,
    input  real ph,
    input  real temperature,
    output real vg
);

    localparam real BOLTZMANN_Q = 8.617333e-5;

    // k0 sets dVG/dT to DRIFT at pH 6.6
    localparam real K0 = DRIFT + 2.303 * BOLTZMANN_Q * ALPHA * 6.6;

    assign vg = vre + V0 + K0 * (temperature - TEMPERATURE)
              - 2.303 * BOLTZMANN_Q * (temperature + 273.15) * ALPHA * ph;

endmodule
