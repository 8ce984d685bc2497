// bench.h: the harness of the logic's bench. One Bench is one run: the Verilated jarlo_ctrl, the core model
// (core_model.h), the reference, and a log of what the logic did, on a 1 ps grid.
#pragma once
#include <cstdarg>
#include <cstdio>
#include <cstdint>
#include <cmath>
#include <memory>
#include <string>
#include <vector>
#include <functional>
#include "Vjarlo_ctrl.h"
#include "Vjarlo_ctrl___024root.h"
#include "verilated.h"
#include "core_model.h"

static constexpr int64_t kTref = 4000;   // ps
// from rtl/jarlo_pkg.sv (BAND_RST, TRIM_RST, TRIM_MIN, TRIM_MAX, TRIM_K_X16, M_B)
static constexpr int kBandRst = 32, kTrimRst = 40, kTrimMin = 8, kTrimMax = 127, kTrimKx16 = 1224, kMB = 8;

// Totals over every run of the bench.
struct Tally { int checks = 0, failures = 0; };
static Tally g_tally;

static void check(const std::string& run, bool ok, const std::string& what) {
  ++g_tally.checks;
  if (!ok) ++g_tally.failures;
  std::printf("  %s %s: %s\n", ok ? "pass" : "FAIL", run.c_str(), what.c_str());
}
static std::string fmt(const char* f, ...) __attribute__((format(printf, 1, 2)));
static std::string fmt(const char* f, ...) {
  char buf[512]; va_list ap; va_start(ap, f); std::vsnprintf(buf, sizeof buf, f, ap); va_end(ap);
  return buf;
}

struct Window {            // one count window of the calibration counter
  int64_t t_start = 0, t_end = 0;
  int band = 0, sel = 0, n = 0;
  double truth_q = 0;      // elapsed quarter cycles from the model's ring phase
  double phi_s = 0, phi_e = 0;   // ring phase (cycles) at en's rise and fall
  int meas_q = 0;          // the logic's count at the read edge
  bool read = false;
  bool aborted = false;
};
struct Release { int64_t t; int band, trim; bool one_edge; bool cal_fail; bool clamp; };

struct Outs {
  int band, trim, p, s, sel; bool cp_en, pfd_rst, div_rst, cnt_en, cnt_clr, lock, lol, cal_fail, ratio_err, clamp;
};

class Bench {
 public:
  std::string name;
  std::unique_ptr<VerilatedContext> ctx;
  std::unique_ptr<Vjarlo_ctrl> dut;
  CoreModel m;
  int64_t t = 0;
  // reference: rises at multiples of kTref, except while stopped
  int64_t ref_stop_from = -1, ref_stop_to = -1;
  bool ref = false;
  // scheduled inputs
  struct Ev { int64_t t; int kind; int a, b; };   // kind 0: ndiv=a, 1: rst_n=a, 2: write addr a data b
  std::vector<Ev> evs;
  int ndiv = 16; bool rst_n = false;
  int64_t t_rst_release = -1;
  // forced fdiv (DR-4): offsets in ps from the next reference edge, cycled
  bool forced = false; std::vector<int> offsets; size_t k_off = 0; int64_t forced_base = 0;
  // logs
  Outs o{};
  std::vector<Window> win; bool read_pending = false;
  std::vector<Release> rel;
  int div_rst_rises = 0;
  std::vector<int64_t> lock_rise, lock_fall, lol_rise, lol_fall, ratio_err_rise, cal_fail_rise;
  std::vector<int> ps_seen;   // every ratio 4p+s the logic drove
  int64_t t_last_off = -1;    // last reference edge with the ring over 100 ppm from N*fref after a release
  std::function<void(Bench&)> on_ref;   // the case's hook at each reference rising edge (after the edge)

  explicit Bench(const std::string& n, int seed = 1) : name(n) {
    ctx.reset(new VerilatedContext);
    ctx->randReset(2);                     // flops start at random values (fixed seed): reset must set them
    ctx->randSeed(seed);
    dut.reset(new Vjarlo_ctrl{ctx.get()});
    dut->ref_clk = 0; dut->fdiv = 0; dut->rst_n = 1; dut->ndiv = 16; dut->reg_we = 0; dut->reg_addr = 0;
    dut->reg_wdata = 0; dut->cnt = 0; dut->qs = 3; dut->qe = 0; dut->late = 0;
    dut->eval();
    dut->rst_n = 0;                        // reset asserted at t = 0
    dut->eval();
    // Verilator takes an asynchronous reset on its edge only; one clock edge in reset sets every flop as
    // the level would in silicon. The reference is high at t = 0 (it rises at multiples of kTref).
    dut->ref_clk = 1; dut->eval(); dut->ref_clk = 0; dut->eval(); dut->ref_clk = 1; dut->eval();
    ref = true;
    read_outs();
    apply_outs();
  }

  void at_ndiv(int64_t tt, int v) { evs.push_back({tt, 0, v, 0}); }
  void at_rst(int64_t tt, int v) { evs.push_back({tt, 1, v, 0}); }
  void at_write(int64_t tt, int addr, int data) { evs.push_back({tt, 2, addr, data}); }

  bool ref_level(int64_t tt) const {
    if (ref_stop_from >= 0 && tt >= ref_stop_from && tt < ref_stop_to) return false;
    return (tt % kTref) < kTref / 2;
  }

  void read_outs() {
    o.band = dut->band; o.trim = dut->trim; o.p = dut->p; o.s = dut->s; o.sel = dut->sel;
    o.cp_en = dut->cp_en; o.pfd_rst = dut->pfd_rst; o.div_rst = dut->div_rst; o.cnt_en = dut->cnt_en;
    o.cnt_clr = dut->cnt_clr; o.lock = dut->lock; o.lol = dut->lol; o.cal_fail = dut->cal_fail;
    o.ratio_err = dut->ratio_err; o.clamp = dut->trim_clamp;
  }
  void apply_outs() {
    m.apply(t, o.band, o.trim, o.sel, o.p, o.s, o.cp_en, o.pfd_rst, o.div_rst, o.cnt_en, o.cnt_clr);
  }
  void drive_inputs() {
    dut->ndiv = ndiv; dut->rst_n = rst_n; dut->cnt = m.cnt_port(); dut->qs = m.c_qs; dut->qe = m.c_qe;
    dut->late = m.late(); dut->fdiv = m.fdiv;
  }

  // Evaluate the logic now; log what its outputs did.
  void eval_and_log() {
    Outs prev = o;
    dut->eval();
    read_outs();
    if (o.cnt_en && !prev.cnt_en) {
      Window w; w.t_start = t; w.band = o.band; w.sel = o.sel; w.n = 4 * o.p + o.s; win.push_back(w);
    }
    bool en_fell = !o.cnt_en && prev.cnt_en;
    apply_outs();
    if (o.cnt_en && !prev.cnt_en) win.back().phi_s = m.c_phis;
    if (en_fell && !win.empty()) {
      win.back().t_end = t; win.back().truth_q = m.window_truth_q(); win.back().phi_e = m.c_phie;
      if (rst_n) read_pending = true;
      else win.back().aborted = true;      // cut by reset: the logic never reads it
    }
    if (!o.div_rst && prev.div_rst) {
      bool one = prev.sel != 0 && o.sel == 0 && !prev.cp_en && o.cp_en && prev.pfd_rst && !o.pfd_rst;
      rel.push_back({t, o.band, o.trim, one, o.cal_fail, o.clamp});
    }
    if (o.div_rst && !prev.div_rst) ++div_rst_rises;
    if (o.lock && !prev.lock) lock_rise.push_back(t);
    if (!o.lock && prev.lock) lock_fall.push_back(t);
    if (o.lol && !prev.lol) lol_rise.push_back(t);
    if (!o.lol && prev.lol) lol_fall.push_back(t);
    if (o.ratio_err && !prev.ratio_err) ratio_err_rise.push_back(t);
    if (o.cal_fail && !prev.cal_fail) cal_fail_rise.push_back(t);
    int r = 4 * o.p + o.s;
    if (ps_seen.empty() || ps_seen.back() != r) ps_seen.push_back(r);
  }

  void run_until(int64_t t_end) {
    while (t < t_end) {
      ++t;
      m.step(t);
      m.timed(t);
      bool need = false;
      for (auto& e : evs) {
        if (e.t != t) continue;
        if (e.kind == 0) ndiv = e.a;
        if (e.kind == 1) {
          rst_n = e.a != 0; need = true;
          if (rst_n) t_rst_release = t;
        }
      }
      bool nref = ref_level(t);
      bool rr = nref && !ref, rf = !nref && ref;
      bool fr = false, ff = false;
      if (m.fdiv_rise_at == t) {
        m.fdiv = true; m.fdiv_rise_at = -1; fr = true;
        m.fdiv_fall_at = t + (int64_t)std::llround(0.5 * m.ratio() / m.freq() * 1e12);
        if (forced) {
          // next forced edge: one period after the reference edge this one belongs to, plus the next offset
          m.fdiv_fall_at = t + kTref / 2;
          int off = offsets.empty() ? 0 : offsets[k_off++ % offsets.size()];
          forced_base += kTref;
          m.fdiv_rise_at = forced_base + off;
        }
      }
      if (m.fdiv_fall_at == t) { m.fdiv = false; m.fdiv_fall_at = -1; ff = true; }
      if (rr) m.ref_rise(t);
      if (fr) m.fdiv_rise_pfd(t);
      if (!(rr || rf || fr || ff || need)) continue;
      // register writes are set up before the edge that takes them
      bool wrote = false;
      if (rr) {
        for (auto& e : evs)
          if (e.kind == 2 && e.t <= t && e.t > t - kTref) {
            dut->reg_we = 1; dut->reg_addr = e.a; dut->reg_wdata = e.b; wrote = true;
          }
      }
      drive_inputs();
      if (rr && read_pending) {
        // the count as the logic reads it at this edge (meas_q is combinational on cnt, qs, qe)
        dut->ref_clk = 0; dut->eval();
        win.back().meas_q = dut->rootp->jarlo_ctrl__DOT__meas_q;
        if (win.back().meas_q & 0x4000) win.back().meas_q -= 0x8000;   // 15-bit signed
        win.back().read = true; read_pending = false;
      }
      dut->ref_clk = nref;
      ref = nref;
      eval_and_log();
      if (wrote) { dut->reg_we = 0; dut->eval(); }
      if (rr) {
        if (!o.div_rst && !rel.empty()) {
          double ft = 250e6 * m.ratio();
          if (std::fabs(m.freq() - ft) / ft > 1e-4) t_last_off = t;
        }
        if (on_ref) on_ref(*this);
      }
    }
  }

  // ---- queries ----
  int releases() const { return (int)rel.size(); }
  int recals() const { return div_rst_rises; }    // calibrations started after a release
  double us(int64_t tt) const { return (tt - t_rst_release) * 1e-6; }

  // The band windows of the calibration that ended in release i (those before it and after the one before).
  std::vector<const Window*> band_windows(size_t i) const {
    int64_t t0 = i == 0 ? 0 : rel[i - 1].t, t1 = rel[i].t;
    std::vector<const Window*> v;
    for (auto& w : win) if (w.t_start > t0 && w.t_start < t1 && w.sel == 2) v.push_back(&w);
    return v;
  }
  std::vector<const Window*> gain_windows(size_t i) const {
    int64_t t0 = i == 0 ? 0 : rel[i - 1].t, t1 = rel[i].t;
    std::vector<const Window*> v;
    for (auto& w : win) if (w.t_start > t0 && w.t_start < t1 && w.sel != 2) v.push_back(&w);
    return v;
  }
};
