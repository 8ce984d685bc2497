// core_model.h: a bench model of Jarlo's analog core, for the logic's bench (tb/logic_tb.cpp).
//
// It is a model for testing jarlo_ctrl, not the product: each block does what the architecture says it
// owes the logic, with nominal numbers, on a 1 ps time grid.
//  - Ring: f(band, vctrl) = f0 + (f63 - f0)*band/63 + Kvco*(vctrl - VDD/2), a linear band DAC. Three gains
//    (assumptions from the architecture's numbers and the ring's measured span at V_M, see kGains below).
//  - Divider: fdiv rises every N ring cycles, the first N-1 cycles + 72 ps after div_rst falls (the divider
//    bench's first-edge delay), N = 4P + S from the logic's p and s.
//  - Detector: up rises on ref, dn on fdiv, both clear 50 ps after both are high (reset pulse); `late` is
//    up sampled 1 ns (Tref/4) after ref rises, or dn sampled 1 ns after fdiv rises.
//  - Pump: trim * I_u into the filter while up or dn (nothing with cp_en low).
//  - Filter: R2, C2 from vcp, C1 on vcp, R3 to vctrl, C3 on vctrl (the architecture's third-order values).
//  - Tap: sel 1/2/3 drives vcp and vc2 to 0.35/0.50/0.65 VDD through 330 ohm each.
//  - Counter (jarlo_calcnt's mechanism): at en's edges the quadrant of (p0, p90) is latched; en is re-timed
//    onto a p0 fall (the same cycle's fall when p90 was low before a p0 half-cycle, else the next one), and
//    p0 rises are counted while the re-timed gate is open. The outputs count down from 0 after clr.
//    A window edge that falls exactly on a ring edge is resolved to either side by `resolve_late`, as a
//    real latch may go either way (resolve_late, resolve_late_end); the count follows the latch, as in the
//    counter (one sampling event).
#pragma once
#include <cmath>
#include <cstdint>
#include <algorithm>

struct Gain {
  const char* name;
  double f0, f63;   // ring frequency at V_M at band 0 and band 63 (Hz)
  double kvco;      // Hz/V at every band
};

// Assumed gains. Kvco 0.3, 0.5, 0.8 GHz/V: the ends and middle of the architecture's 0.3-0.8 GHz/V a band.
// Band spans at V_M: typical 2.28-5.51 GHz (the ring's second pass at tt, osc bench), slow 1.90-4.60 GHz
// (ss 125 C), fast 2.70-6.50 GHz (an assumption: about 18 % above typical).
static const Gain kGains[3] = {
  {"slow", 1.90e9, 4.60e9, 0.30e9},
  {"typ",  2.28e9, 5.51e9, 0.50e9},
  {"fast", 2.70e9, 6.50e9, 0.80e9},
};

#if !defined(JARLO_LPF_R2) || !defined(JARLO_LPF_C2) || !defined(JARLO_LPF_C1) || !defined(JARLO_LPF_R3) || !defined(JARLO_LPF_C3)
#error "the filter values come from xschem/jarlo_lpf.sch through tb/run.sh"
#endif

struct CoreModel {
  // --- configuration ---
  double vdd = 0.7;
  Gain g = kGains[1];
  bool edge_aligned = false;   // DR-8 ring: 3.5/4.0/4.5 GHz by band range, +-250 MHz at V_B/V_A, no vctrl
  double f_step = 0.0;         // frequency added to the ring (Hz), for a disturbance
  bool resolve_late = true;    // a window's start exactly on a ring edge latches the quadrant after it
  bool resolve_late_end = true;  // the same at the window's end
  // Filter values from xschem/jarlo_lpf.sch (tb/run.sh); pump unit I_u = 2.417 uA at 0.7 V
  double R2 = JARLO_LPF_R2, C2 = JARLO_LPF_C2, C1 = JARLO_LPF_C1, R3 = JARLO_LPF_R3, C3 = JARLO_LPF_C3;
  double Rtap = 330.0, Iu = 2.417e-6;
  static constexpr int64_t kDivDelay = 72;     // ps, divider's edge after its N-th ring cycle
  static constexpr int64_t kPfdReset = 50;     // ps, detector reset pulse
  static constexpr int64_t kLateDelay = 1000;  // ps, Tref/4

  // --- inputs from the logic ---
  int band = 32, trim = 40, sel = 2, p = 4, s = 0;
  bool cp_en = false, pfd_rst = true, div_rst = true, cnt_en = false, cnt_clr = true;

  // --- state ---
  double vcp = 0, vc2 = 0, vctl = 0;   // filter nodes (V), from a cold start
  double phi = 0;                      // ring phase, cycles
  // divider
  bool div_run = false; double div_next = 0; int64_t fdiv_rise_at = -1, fdiv_fall_at = -1; bool fdiv = false;
  bool fdiv_forced = false;            // the bench drives fdiv itself (DR-4)
  // detector
  bool up = false, dn = false, late_u = false, late_d = false;
  int64_t pfd_clear_at = -1, late_u_at = -1, late_d_at = -1;
  // counter
  bool c_has_s = false, c_has_e = false; double c_gs = 0, c_ge = 0, c_phis = 0, c_phie = 0;
  int c_qs = 3, c_qe = 0;              // (p0, p90) as 2-bit words (qs1 = p0, qs0 = p90)

  double freq() const {
    double f;
    if (edge_aligned) {
      f = band < 20 ? 3.5e9 : band <= 40 ? 4.0e9 : 4.5e9;
      if (sel == 1) f -= 250e6;
      if (sel == 3) f += 250e6;
    } else {
      f = g.f0 + (g.f63 - g.f0) * band / 63.0 + g.kvco * (vctl - 0.5 * vdd);
    }
    return std::max(0.3e9, f + f_step);
  }
  int ratio() const { return 4 * p + s; }
  bool late() const { return late_u || late_d; }

  // Latched quadrant at ring phase x: returns the ring cycle k and quadrant q (0: p0 high p90 low, 1: both
  // high, 2: p0 low p90 high, 3: both low). On an edge (within 1e-6 of a quarter) the latch goes to the side
  // that resolve_late picks.
  void quadrant(double x, bool late, int64_t& k, int& q) const {
    double xq = 4.0 * x, r = std::round(xq);
    if (std::fabs(xq - r) < 1e-6) xq = late ? r + 1e-3 : r - 1e-3;
    int64_t iq = (int64_t)std::floor(xq);
    k = (int64_t)std::floor(xq / 4.0);
    q = (int)(iq - 4 * k);
  }
  static int bits_of(int q) { static const int b[4] = {2, 3, 1, 0}; return b[q]; }  // (p0, p90)

  void cnt_en_rise() {
    int64_t k; int q; quadrant(phi, resolve_late, k, q);
    c_qs = bits_of(q); c_phis = phi;
    c_gs = (double)k + (q == 0 ? 0.5 : 1.5);  // re-timed onto a p0 fall
    c_has_s = true; c_has_e = false;
  }
  void cnt_en_fall() {
    int64_t k; int q; quadrant(phi, resolve_late_end, k, q);
    c_qe = bits_of(q); c_phie = phi;
    c_ge = (double)k + (q == 0 ? 0.5 : 1.5);
    c_has_e = true;
  }
  void cnt_clear() { c_has_s = c_has_e = false; c_qs = 3; c_qe = 0; }
  int count() const {
    if (!c_has_s) return 0;
    double end = c_has_e ? std::min(phi, c_ge) : phi;
    if (end <= c_gs) return 0;
    return (int)(std::floor(end) - std::floor(c_gs));
  }
  int cnt_port() const { return (2048 - count()) & 2047; }   // the ports count down from 0
  double window_truth_q() const { return 4.0 * (c_phie - c_phis); }

  // Logic outputs applied at time t (ps), after the logic's edge.
  void apply(int64_t t, int nband, int ntrim, int nsel, int np, int ns, bool ncp, bool npfd, bool ndiv,
             bool nen, bool nclr) {
    band = nband; trim = ntrim; sel = nsel; p = np; s = ns; cp_en = ncp;
    if (nclr) cnt_clear();
    if (nen && !cnt_en) cnt_en_rise();
    if (!nen && cnt_en) cnt_en_fall();
    cnt_en = nen; cnt_clr = nclr;
    if (npfd && !pfd_rst) { up = dn = late_u = late_d = false; pfd_clear_at = late_u_at = late_d_at = -1; }
    pfd_rst = npfd;
    if (ndiv && !div_rst) { div_run = false; fdiv = false; fdiv_rise_at = fdiv_fall_at = -1; }
    if (!ndiv && div_rst) { div_run = true; div_next = phi + (ratio() - 1); }
    div_rst = ndiv;
    (void)t;
  }

  // Detector edges.
  void ref_rise(int64_t t) {
    if (pfd_rst) return;
    up = true; late_u_at = t + kLateDelay;
    if (up && dn && pfd_clear_at < 0) pfd_clear_at = t + kPfdReset;
  }
  void fdiv_rise_pfd(int64_t t) {
    if (pfd_rst) return;
    dn = true; late_d_at = t + kLateDelay;
    if (up && dn && pfd_clear_at < 0) pfd_clear_at = t + kPfdReset;
  }

  // Timed events of the detector at t. Returns nothing; late() reads the result.
  void timed(int64_t t) {
    if (pfd_clear_at == t) { up = dn = false; pfd_clear_at = -1; }
    if (late_u_at == t) { late_u = up; late_u_at = -1; }
    if (late_d_at == t) { late_d = dn; late_d_at = -1; }
  }

  // One 1 ps step of the analog state, ending at time t. Schedules divider edges.
  void step(int64_t t) {
    const double dt = 1e-12;
    double f = freq();
    double phi0 = phi;
    phi += f * dt;
    if (div_run && !fdiv_forced && phi >= div_next) {
      double frac = (div_next - phi0) / (phi - phi0);              // crossing inside this step
      int64_t tc = (t - 1) + (int64_t)std::llround(frac) + kDivDelay;
      if (fdiv_rise_at < 0) fdiv_rise_at = tc;
      div_next += ratio();
    }
    // pump and tap
    double icp = 0;
    if (cp_en && !pfd_rst) icp = trim * Iu * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0));
    double itcp = 0, itc2 = 0;
    if (sel != 0) {
      double vt = (sel == 1 ? 0.35 : sel == 2 ? 0.50 : 0.65) * vdd;
      itcp = (vt - vcp) / Rtap; itc2 = (vt - vc2) / Rtap;
    }
    double i2 = (vcp - vc2) / R2, i3 = (vcp - vctl) / R3;
    vcp += (icp + itcp - i2 - i3) / C1 * dt;
    vc2 += (i2 + itc2) / C2 * dt;
    vctl += i3 / C3 * dt;
    vcp = std::min(std::max(vcp, 0.0), vdd);   // the pump's compliance
  }
};
