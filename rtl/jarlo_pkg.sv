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
  // Loop gain I_cp*Kvco*R2/(2*pi*N) sets the crossover f_c; with I_cp = trim*I_u, I_u = k*VDD/R_ref and
  // Kvco = dC / ((V_B - V_A) * M_G * T_ref):
  //   TRIM_K = 2*pi * f_c * (V_B - V_A) * M_G * T_ref / (R2 * I_u)   (VDD and the resistor spread cancel)
  // f_c = 7.3 MHz centres the sampled loop's -3 dB bandwidth on 10 MHz (the behavioural loop measured
  // f_3dB = 1.37 f_c with this filter); V_B - V_A = 0.3 VDD; M_G = 48; T_ref = 4 ns; R2 = 10 kohm;
  // I_u = 3.24 uA at 0.7 V (pump bench at tt: I_u*R_ref/VDD = 0.1236 with R_ref = 26.7 kohm).
  // TRIM_K = 57.07, held in sixteenths.
  localparam int TRIM_K_X16 = 913;
endpackage
