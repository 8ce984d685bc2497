// Jarlo calibration constants: the one place the logic, the benches and the model read them.
// The whole-loop bench (bench/loop/loop.tcl) parses the localparams below with a regular expression;
// keep each on one line as `localparam int NAME = VALUE;`.
package jarlo_pkg;
  // Reference-period windows (cycles of the 250 MHz reference).
  localparam int M_BIAS    = 25;  // wait for the band DAC and PTAT bias after reset
  localparam int M_PRE     = 8;   // tap precharge of the filter to 1 % (330 ohm into 17 pF)
  localparam int M_B       = 8;   // band-search count window
  localparam int M_G       = 48;  // gain count window at V_A and at V_B
  localparam int LOCK_WIN  = 32;  // lock qualifying window
  // Codes at reset and after a failed calibration.
  localparam int BAND_RST  = 32;
  localparam int TRIM_RST  = 40;
  localparam int TRIM_MIN  = 16;
  localparam int TRIM_MAX  = 63;
  // Gain trim: trim = round(TRIM_K_X16 * N / (16 * dC)), dC = C_B - C_A in ring cycles over M_G.
  // TRIM_K = 2*pi * f_c * (V_B - V_A)/VDD * M_G * T_ref * R_ref / (k * R2), with f_c = 6.5 MHz, (V_B-V_A)/VDD = 0.3,
  // M_G = 48, T_ref = 4 ns and the pump's unit current I_u = k * VDD / R_ref; held in sixteenths.
  localparam int TRIM_K_X16 = 878; // 54.9 at I_u = 3 uA at 0.7 V and R2 = 10 kohm (to be set from the pump's measured I_u)
endpackage
