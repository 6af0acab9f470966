// Thermistor half-bridge of the VARLIN test setup and its inverse.
`timescale 1ns / 1ps

package varlin_bridge;

    localparam real R25       = 10.0e3;    // thermistor at 25 C
    localparam real BETA      = 3950.0;    // K
    localparam real R_FIXED   = 5.3e3;     // lower leg
    localparam real T_ZERO    = 273.15;
    localparam real T_25      = 298.15;
    localparam real LSB_C     = 1.25;

    function automatic real thermistor(input real temperature_c);
        return R25 * $exp(BETA * (1.0 / (temperature_c + T_ZERO) - 1.0 / T_25));
    endfunction

    // Bridge output as a fraction of vref
    function automatic real ratio(input real temperature_c);
        return R_FIXED / (thermistor(temperature_c) + R_FIXED);
    endfunction

    function automatic real temperature_of_ratio(input real x);
        return 1.0 / ($ln(R_FIXED * (1.0 / x - 1.0) / R25) / BETA + 1.0 / T_25) - T_ZERO;
    endfunction

    // Temperature read from a code, at the centre of its 1.25 C step
    function automatic real code_temperature(input int code);
        return (code + 0.5) * LSB_C;
    endfunction

endpackage
