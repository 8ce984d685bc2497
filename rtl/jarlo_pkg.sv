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
  // Codes at reset and after a failed calibration. The pump's trim has seven bits (trim0..trim6, codes 0-127).
  localparam int TRIM_BITS = 7;
  localparam int BAND_RST  = 32;
  localparam int TRIM_RST  = 40;
  localparam int TRIM_MIN  = 8;
  localparam int TRIM_MAX  = 127;
  // Gain trim: trim = round(TRIM_K_X16 * N / (16 * dC)), dC = C_B - C_A in ring cycles over M_G.
  // Loop gain I_cp*Kvco*R2/(2*pi*N) sets the crossover f_c; with I_cp = trim*I_u, I_u = k*VDD/R_ref and
  // Kvco = dC / ((V_B - V_A) * M_G * T_ref):
  //   TRIM_K = 2*pi * f_c * (V_B - V_A) * M_G * T_ref / (R2 * I_u)   (VDD and the resistor spread cancel)
  // f_c = 7.3 MHz centres the sampled loop's -3 dB bandwidth on 10 MHz (the behavioural loop measured
  // f_3dB = 1.37 f_c with this filter); V_B - V_A = 0.3 VDD; M_G = 48; T_ref = 4 ns; R2 = 10 kohm;
  // I_u = 2.417 uA at 0.7 V (I_u*R_ref/VDD = 0.1236 with R_ref = 35.8 kohm, the pump's master ratio).
  // TRIM_K = 76.52, held in sixteenths (1224).
  // Range (design review WL-10): the loop bench's calibration at N = 16 measured Kvco (V_A-V_B secant)
  // 0.515 GHz/V at tt, 0.380 at ss 125 C and 0.663 at ff -40 C, so dC = 20.76, 14.56 and 28.07 and
  // trim = 58.9, 84.1 and 43.6. TRIM_MIN = 8 and TRIM_MAX = 127 put all three inside the middle half of
  // the range (37.75-97.25, a quarter of the range from either end), with 4.6 % of trim to spare at ff and
  // 13.5 % at ss. A point with a trim above 97 (Kvco*VDD below 0.163 GHz at N = 16) or below 38 (above
  // 0.417 GHz) would leave that middle half: ss -40 C and the lower-gain bands are not measured yet.
  // TRIM_RST stays 40 (the architecture's reset and fail-safe code); the typical corner's trim is now 59.
  localparam int TRIM_K_X16 = 1224;
endpackage
