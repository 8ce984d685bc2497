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

  // Sequencer details of rtl/jarlo_ctrl.sv (windows in reference cycles).
  // A band trial is M_SET + M_B + 1 cycles: the code changes, the counter is cleared in the first of the
  // M_SET cycles and the ring settles on its new band current; the count window follows; the count is read
  // one edge after the window closes (the counter's rule: read from 1 ns after en falls).
  localparam int M_SET     = 4;   // band code applied to count window start
  localparam int BAND_STEPS = 6;  // binary trials at V_M; band 0 is a seventh when band 1 is still too fast
  // A gain count is M_PRE + M_G + 1 cycles (tap precharge to V_A or V_B, window, read). After V_B the tap
  // goes back to V_M for M_PRE cycles, in which the trim division (7 cycles) runs; the loop is released on
  // the edge that ends them.
  // Plausible gain count dC = C_B - C_A, in quarter cycles over M_G: the architecture's Kvco of 0.3-0.8 GHz/V
  // over V_B - V_A = 0.3 VDD (0.20-0.22 V) gives 11.5-34 cycles; a quarter of the lowest (3 cycles) and four
  // times the highest (136 cycles) bound what a working ring can give. Outside them calibration fails.
  localparam int DC_MIN_Q  = 12;
  localparam int DC_MAX_Q  = 544;
  // Lock: the lock window register (address 3) resets to LOCK_WIN; a value below LOCK_WIN_MIN is taken as
  // LOCK_WIN_MIN, so that a window always spans the slip reading's three-edge latency many times over.
  localparam int LOCK_WIN_MIN = 8;
  // Watchdog on the reference, clocked by fdiv: this many fdiv cycles with no reference edge clear lock.
  localparam int WD_CYC    = 4;
  // Divide ratio: the valid range, and the ratio after reset until ndiv gives a valid one.
  localparam int N_MIN     = 14;
  localparam int N_MAX     = 18;
  localparam int N_RST     = 16;
endpackage
