// logic_tb.cpp: the logic's bench. Runs jarlo_ctrl (Verilated) against the core model (core_model.h), one
// run per case, and prints each check as "pass"/"FAIL run: what", then `tb_checks = M` and `tb_failures = N`
// (failed checks over every run; tb/run.sh adds its lint and synthesis checks and prints `failures`). Figures for the cold start of each N-sweep case are printed as
// `cal_us_<gain>_n<N>` (reset release to the loop's release, i.e. the end of trim) and `lock_us_<gain>_n<N>`
// (reset release to lock), with `settle_us_<gain>_n<N>` (to the ring within 100 ppm of N*fref for good).
#include <cstdarg>
#include <map>
#include <algorithm>
#include "bench.h"

static const int64_t US = 1000000;   // ps

// Counts of every window within +-1 quarter of the elapsed ring phase (DR-8), every window read.
static void check_windows(Bench& b) {
  int bad = 0, unread = 0; double worst = 0;
  for (auto& w : b.win) {
    if (w.t_end == 0 || w.aborted) continue;    // still open at the end of the run, or cut by reset
    if (!w.read) { ++unread; continue; }
    double e = w.meas_q - w.truth_q;
    worst = std::max(worst, std::fabs(e));
    if (std::fabs(e) > 1.0 + 1e-4) ++bad;   // the truth carries ~1e-7 quarter of rounding
  }
  check(b.name, bad == 0 && unread == 0,
        fmt("%zu count windows within +-1 quarter of the ring's elapsed phase (worst %.3f quarter; %d off, %d unread)",
            b.win.size(), worst, bad, unread));
}

// The calibration that ended in release i: the band rule and the trim rule, from the logic's own counts.
struct CalResult { int band = -1, trim = -1; bool fail = false; };
static CalResult check_calibration(Bench& b, size_t i, int N, bool expect_fail) {
  CalResult r;
  if (i >= b.rel.size()) { check(b.name, false, "calibration released the loop"); return r; }
  const Release& R = b.rel[i];
  r.band = R.band; r.trim = R.trim; r.fail = R.cal_fail;
  check(b.name, R.one_edge, "release on one reference edge: tap off, pump on, detector and divider out of reset together");
  auto all = b.band_windows(i);
  // the search starts at the last trial of band BAND_RST
  size_t s0 = 0;
  for (size_t k = 0; k < all.size(); ++k) if (all[k]->band == kBandRst) s0 = k;
  std::vector<const Window*> bw(all.begin() + s0, all.end());
  const int tgt = 4 * N * kMB;
  int ab = -1, be = -1, abq = 0, beq = 0;
  for (auto* w : bw) {
    if (w->meas_q > tgt) { if (ab < 0 || w->meas_q < abq) { ab = w->band; abq = w->meas_q; } }
    else                 { if (be < 0 || w->meas_q > beq) { be = w->band; beq = w->meas_q; } }
  }
  bool measured0 = false; for (auto* w : bw) measured0 |= w->band == 0;
  bool all_fast = be < 0;
  if (all_fast && ab >= 0 && ab <= 1)
    check(b.name, measured0, fmt("every trial too fast down to band %d: band 0 measured", ab));
  bool exp_fail = ab < 0 || be < 0;
  int exp_band = exp_fail ? kBandRst : ((abq - tgt) < (tgt - beq) ? ab : be);
  check(b.name, R.cal_fail == exp_fail,
        fmt("cal_fail %d after %zu band trials (closest above %d, below %d)", R.cal_fail, bw.size(), ab, be));
  check(b.name, R.cal_fail == expect_fail, fmt("calibration %s as the case intends", expect_fail ? "fails" : "passes"));
  check(b.name, R.band == exp_band,
        fmt("band %d: the nearer of the closest counts on each side (above: band %d, %d q; below: band %d, %d q; target %d q)",
            R.band, ab, abq, be, beq, tgt));
  if (exp_fail) {
    check(b.name, R.band == kBandRst && R.trim == kTrimRst, fmt("parked at band %d trim %d", R.band, R.trim));
    return r;
  }
  // Against the model's truth: the chosen band is the nearest at V_M, within the counts' two-quarter blur.
  if (!b.m.edge_aligned) {
    double ft = 250e6 * N, best = 1e99, d_pick = 0;
    for (int k = 0; k < 64; ++k) {
      double f = b.m.g.f0 + (b.m.g.f63 - b.m.g.f0) * k / 63.0 + b.m.f_step;
      best = std::min(best, std::fabs(f - ft));
      if (k == R.band) d_pick = std::fabs(f - ft);
    }
    double blur = 2.0 / (4.0 * kMB * kTref * 1e-12);
    check(b.name, d_pick <= best + blur,
          fmt("band %d is %.1f MHz from N*fref; the nearest band is %.1f MHz", R.band, d_pick / 1e6, best / 1e6));
  }
  auto gw = b.gain_windows(i);
  if (gw.size() < 2) { check(b.name, false, "gain counted at V_A and V_B"); return r; }
  const Window* wa = gw[gw.size() - 2]; const Window* wb = gw[gw.size() - 1];
  check(b.name, wa->sel == 1 && wb->sel == 3 && wa->band == R.band && wb->band == R.band,
        "gain windows at V_A then V_B on the chosen band");
  int dq = wb->meas_q - wa->meas_q;
  if (dq <= 0) { check(b.name, false, fmt("gain count dC = %d quarters", dq)); return r; }
  long num = (long)kTrimKx16 * N + 2L * dq, den = 4L * dq;
  long q = num / den;
  int exp_trim = (int)std::min<long>(kTrimMax, std::max<long>(kTrimMin, q));
  bool exp_clamp = q < kTrimMin || q > kTrimMax;
  check(b.name, R.trim == exp_trim,
        fmt("trim %d = round(K*N/dC) clamped (dC = %d quarters = %.2f cycles, unclamped %ld)", R.trim, dq, dq / 4.0, q));
  check(b.name, R.clamp == exp_clamp, fmt("trim_clamp %d flags a clamped trim", R.clamp));
  return r;
}

// A lock that rose after release i and held to the end of the run.
static void check_lock_held(Bench& b, size_t i, const char* what) {
  if (i >= b.rel.size()) { check(b.name, false, "no release to lock after"); return; }
  int64_t tr = b.rel[i].t;
  int64_t tl = -1;
  for (auto x : b.lock_rise) if (x > tr) { tl = x; break; }
  check(b.name, tl > 0, fmt("lock rises after the release%s", what));
  if (tl < 0) return;
  bool fell = false; for (auto x : b.lock_fall) fell |= x > tl;
  bool lolf = false; for (auto x : b.lol_fall) lolf |= x == tl;
  check(b.name, lolf, "lol falls with lock's rise");
  check(b.name, !fell && b.o.lock && !b.o.lol, fmt("lock held to the end of the run (%.3f us after it rose)", (b.t - tl) * 1e-6));
}

static Bench* make(const std::string& name, const Gain& g, int N, bool auto_recal) {
  Bench* b = new Bench(name);
  b->m.g = g;
  b->ndiv = N;
  b->at_rst(10000, 1);                             // reset released at 10 ns
  b->at_write(20000, 0, auto_recal ? 0x5 : 0x1);   // enable, auto-recalibrate as asked
  return b;
}

// Runs until lock rises after the latest release (or t_max); returns the lock time or -1.
static int64_t run_to_lock(Bench& b, int64_t t_max) {
  size_t nl = b.lock_rise.size();
  while (b.t < t_max) {
    b.run_until(b.t + 100000);
    if (b.lock_rise.size() > nl && !b.rel.empty() && b.lock_rise.back() > b.rel.back().t) return b.lock_rise.back();
  }
  return -1;
}

static std::map<std::string, CalResult> g_ref;   // sweep results by gain and N, for the reset case

// ---- 1. calibration and lock at N = 14..18 for each gain ----
static void case_sweep() {
  for (auto& g : kGains)
    for (int N = 14; N <= 18; ++N) {
      std::string nm = fmt("sweep_%s_n%d", g.name, N);
      std::printf("run %s\n", nm.c_str());
      std::unique_ptr<Bench> b(make(nm, g, N, true));
      int64_t tl = run_to_lock(*b, 4 * US);
      b->run_until(b->t + 1 * US);
      check(nm, b->releases() == 1 && b->recals() == 0,
            fmt("one calibration (releases %d, calibrations after a release %d)", b->releases(), b->recals()));
      CalResult r = check_calibration(*b, 0, N, false);
      g_ref[nm] = r;
      check_lock_held(*b, 0, "");
      check(nm, b->o.p * 4 + b->o.s == N, fmt("divider programmed to N = %d (p %d, s %d)", b->o.p * 4 + b->o.s, b->o.p, b->o.s));
      double ft = 250e6 * N, f = b->m.freq();
      check(nm, std::fabs(f - ft) / ft < 1e-4, fmt("ring at %.6f GHz, %.1f ppm from N*fref at the end", f / 1e9, (f - ft) / ft * 1e6));
      check(nm, !b->o.cal_fail && !b->o.ratio_err, "no cal_fail, no ratio_err");
      check_windows(*b);
      if (!b->rel.empty()) std::printf("cal_us_%s_n%d = %.4f\n", g.name, N, b->us(b->rel[0].t));
      if (tl > 0) std::printf("lock_us_%s_n%d = %.4f\n", g.name, N, b->us(tl));
      if (b->t_last_off > 0) std::printf("settle_us_%s_n%d = %.4f\n", g.name, N, b->us(b->t_last_off + kTref));
      std::printf("  info %s: band %d trim %d clamp %d, Kvco %.2f GHz/V\n", nm.c_str(), r.band, r.trim,
                  b->o.clamp, g.kvco / 1e9);
    }
}

// ---- 2. DR-9 cases ----
static void case_bad_ratio() {
  {
    std::string nm = "bad_ratio_locked";
    std::printf("run %s\n", nm.c_str());
    std::unique_ptr<Bench> b(make(nm, kGains[1], 16, true));
    int64_t tl = run_to_lock(*b, 4 * US);
    check(nm, tl > 0, "locked at N = 16 first");
    int64_t t1 = (b->t / kTref + 10) * kTref + 1000;
    b->at_ndiv(t1, 20);
    b->run_until(t1 + 400000);
    check(nm, b->o.ratio_err, "ratio_err rises for ndiv = 20");
    check(nm, b->o.lock && !b->o.lol && !b->o.cal_fail, "lock stays high, lol and cal_fail low");
    check(nm, b->o.p * 4 + b->o.s == 16, "the loop stays at N = 16");
    check(nm, b->recals() == 0, "no recalibration");
    b->at_ndiv(b->t + 1000, 16);
    b->run_until(b->t + 400000);
    check(nm, !b->o.ratio_err && b->recals() == 0 && b->o.lock, "back to 16: ratio_err clears, no recalibration, lock held");
    b->at_ndiv(b->t + 1000, 13);
    b->run_until(b->t + 400000);
    check(nm, b->o.ratio_err && b->o.lock && b->recals() == 0 && b->o.p * 4 + b->o.s == 16, "ndiv = 13: ratio_err alone");
    check_windows(*b);
  }
  {
    std::string nm = "bad_ratio_at_reset";
    std::printf("run %s\n", nm.c_str());
    std::unique_ptr<Bench> b(make(nm, kGains[1], 31, true));
    int64_t tl = run_to_lock(*b, 4 * US);
    b->run_until(b->t + 500000);
    check(nm, b->o.ratio_err, "ndiv = 31 from reset: ratio_err high");
    check(nm, b->o.p * 4 + b->o.s == 16, "the loop runs at the reset ratio 16");
    check(nm, tl > 0 && b->o.lock && !b->o.cal_fail, "calibrates and locks at 16");
    check_calibration(*b, 0, 16, false);
  }
}

static void case_fail_band(bool at0) {
  std::string nm = at0 ? "fail_band0" : "fail_band63";
  std::printf("run %s\n", nm.c_str());
  // Every band too fast (band 0 at V_M 4.6 GHz against 3.5) or too slow (band 63 at 3.0 GHz against 4.5).
  Gain g = at0 ? Gain{"too_fast", 4.6e9, 8.0e9, 0.5e9} : Gain{"too_slow", 1.0e9, 3.0e9, 0.5e9};
  int N = at0 ? 14 : 18;
  std::unique_ptr<Bench> b(make(nm, g, N, true));
  b->run_until(3 * US);
  check_calibration(*b, 0, N, true);
  auto bw = b->band_windows(0);
  bool has = false; for (auto* w : bw) has |= w->band == (at0 ? 0 : 63);
  check(nm, has, fmt("band %d was measured", at0 ? 0 : 63));
  check(nm, b->o.cal_fail && b->o.band == kBandRst && b->o.trim == kTrimRst, "cal_fail high, band 32, trim 40 held");
  check(nm, b->lock_rise.empty() && b->o.lol && b->lol_fall.empty(), "lock never rises; lol held high");
  check(nm, b->recals() == 0 && b->releases() == 1, "no auto-recalibration after the failure (auto-recalibrate on)");
  check(nm, !b->o.ratio_err, "ratio_err low");
  check_windows(*b);
  // A recalibrate write clears cal_fail and searches again (and fails again here).
  b->at_write(b->t + 1000, 0, 0x7);
  b->run_until(b->t + 1 * US);
  check(nm, b->recals() == 1 && b->o.cal_fail && b->cal_fail_rise.size() == 2,
        "a recalibrate write searches again: cal_fail clears and rises again");
}

static void case_ndiv_skew() {
  {
    std::string nm = "ndiv_bits_skewed";
    std::printf("run %s\n", nm.c_str());
    std::unique_ptr<Bench> b(make(nm, kGains[1], 16, true));
    int64_t tl = run_to_lock(*b, 4 * US);
    check(nm, tl > 0, "locked at N = 16 first");
    // 16 (10000) -> 15 (01111), one bit every 2 ns: 17, 19, 23, 7, 15; no word but 15 lasts two samples.
    int64_t t0 = (b->t / kTref + 10) * kTref + 1000;
    int seq[5] = {17, 19, 23, 7, 15};
    for (int k = 0; k < 5; ++k) b->at_ndiv(t0 + 2000 * k, seq[k]);
    size_t ps0 = b->ps_seen.size();
    int64_t tl2 = run_to_lock(*b, b->t + 4 * US);
    b->run_until(b->t + 500000);
    std::vector<int> after(b->ps_seen.begin() + (ps0 - 1), b->ps_seen.end());
    check(nm, after.size() == 2 && after[0] == 16 && after[1] == 15,
          fmt("the divider went 16 -> 15 and took no passing word (%zu ratios driven)", after.size()));
    check(nm, b->ratio_err_rise.empty(), "ratio_err never rose (19, 23 and 7 were never taken)");
    check(nm, b->recals() == 1, fmt("one recalibration (%d)", b->recals()));
    check(nm, tl2 > 0 && b->o.lock, "locks at 15");
    if (b->rel.size() >= 2) check_calibration(*b, 1, 15, false);
    check_windows(*b);
  }
  {
    std::string nm = "ndiv_one_sample";
    std::printf("run %s\n", nm.c_str());
    std::unique_ptr<Bench> b(make(nm, kGains[1], 16, true));
    run_to_lock(*b, 4 * US);
    // 17 held for one reference period (one sample), then 18.
    int64_t t0 = (b->t / kTref + 10) * kTref + 1000;
    b->at_ndiv(t0, 17);
    b->at_ndiv(t0 + kTref, 18);
    size_t ps0 = b->ps_seen.size();
    int64_t tl2 = run_to_lock(*b, b->t + 4 * US);
    b->run_until(b->t + 500000);
    std::vector<int> after(b->ps_seen.begin() + (ps0 - 1), b->ps_seen.end());
    check(nm, after.size() == 2 && after[1] == 18, "17 for one sample is never applied; 18 is");
    check(nm, b->recals() == 1 && tl2 > 0, "one recalibration, locks at 18");
  }
}

static void case_reset_mid_cal() {
  std::string nm = "reset_mid_calibration";
  std::printf("run %s\n", nm.c_str());
  std::unique_ptr<Bench> b(make(nm, kGains[1], 16, true));
  // Reset during the gain count at V_A (about 0.6 us after the first release of reset).
  b->run_until(600000);
  int sel_before = b->o.sel;
  b->at_rst(600500, 0);
  b->at_rst(640500, 1);
  b->run_until(620000);
  bool held = b->o.band == kBandRst && b->o.trim == kTrimRst && !b->o.cp_en && b->o.pfd_rst && b->o.div_rst &&
              b->o.sel == 2 && !b->o.lock && b->o.lol && !b->o.cal_fail && !b->o.cnt_en;
  check(nm, sel_before == 1 || sel_before == 3, fmt("reset came during the gain count (tap %d)", sel_before));
  check(nm, held, "in reset: band 32, trim 40, pump off, detector and divider held, tap at V_M, lock 0, lol 1");
  check(nm, b->releases() == 0, "no release before reset");
  int64_t tl = run_to_lock(*b, 5 * US);
  b->run_until(b->t + 500000);
  CalResult r = check_calibration(*b, 0, 16, false);
  CalResult ref = g_ref["sweep_typ_n16"];
  // The ring's phase at the windows differs from the clean run's, so a near tie may go the other way
  // within the counts' quarter-cycle blur: one code of band and trim.
  check(nm, std::abs(r.band - ref.band) <= 1 && std::abs(r.trim - ref.trim) <= 1,
        fmt("band and trim within one code of the clean run's (%d/%d against %d/%d)", r.band, r.trim, ref.band, ref.trim));
  check(nm, tl > 0 && b->o.lock && b->releases() == 1, "one release, then lock");
  check_windows(*b);
}

static void case_ref_stop() {
  std::string nm = "reference_stops";
  std::printf("run %s\n", nm.c_str());
  std::unique_ptr<Bench> b(make(nm, kGains[1], 16, true));
  int64_t tl = run_to_lock(*b, 4 * US);
  check(nm, tl > 0, "locked first");
  b->run_until(b->t + 300000);
  int64_t ts = (b->t / kTref + 1) * kTref + kTref / 2;    // after a falling edge: ref stays low
  b->ref_stop_from = ts; b->ref_stop_to = ts + 200000 + kTref / 2;
  b->run_until(ts + 190000);
  int64_t tf = -1; for (auto x : b->lock_fall) if (x >= ts) { tf = x; break; }
  check(nm, tf > 0 && tf - ts <= 40000, fmt("lock falls %.1f ns after the reference stops, with no reference edge", tf > 0 ? (tf - ts) * 1e-3 : -1.0));
  check(nm, !b->o.lock && b->o.lol, "lock low and lol high while the reference is stopped");
  int64_t tl2 = run_to_lock(*b, b->t + 5 * US);
  b->run_until(b->t + 500000);
  check(nm, b->recals() == 1, fmt("one auto-recalibration when the reference returns (%d)", b->recals()));
  check(nm, tl2 > 0 && b->o.lock, "locks again");
}

static void case_ratio_change() {
  std::string nm = "ratio_change_locked";
  std::printf("run %s\n", nm.c_str());
  std::unique_ptr<Bench> b(make(nm, kGains[1], 16, false));
  run_to_lock(*b, 4 * US);
  int64_t t1 = (b->t / kTref + 10) * kTref + 1000;
  b->at_ndiv(t1, 17);
  int64_t tl2 = run_to_lock(*b, b->t + 4 * US);
  b->run_until(b->t + 500000);
  check(nm, b->recals() == 1 && b->releases() == 2, "a valid new ratio recalibrates once (auto-recalibrate off)");
  check(nm, !b->o.ratio_err && b->ratio_err_rise.empty(), "ratio_err stays low");
  if (b->rel.size() >= 2) check_calibration(*b, 1, 17, false);
  check(nm, tl2 > 0 && b->o.lock && b->o.p * 4 + b->o.s == 17, "locks at 17");
  double f = b->m.freq();
  check(nm, std::fabs(f - 4.25e9) / 4.25e9 < 1e-4, fmt("ring at %.6f GHz", f / 1e9));
  check_windows(*b);
}

static void case_ratio_change_mid_cal() {
  std::string nm = "ratio_change_mid_calibration";
  std::printf("run %s\n", nm.c_str());
  std::unique_ptr<Bench> b(make(nm, kGains[1], 16, true));
  b->at_ndiv(401000, 17);                        // during band search (trials run from 0.18 to 0.5 us)
  int64_t tl = run_to_lock(*b, 4 * US);
  b->run_until(b->t + 500000);
  check(nm, b->releases() == 1 && b->recals() == 0, "the search restarts for the new ratio: one release");
  check_calibration(*b, 0, 17, false);
  check(nm, tl > 0 && b->o.lock && b->o.p * 4 + b->o.s == 17, "locks at 17");
  check_windows(*b);
}

static void case_auto_recal(bool on) {
  std::string nm = on ? "auto_recal_on" : "auto_recal_off";
  std::printf("run %s\n", nm.c_str());
  std::unique_ptr<Bench> b(make(nm, kGains[1], 16, on));
  int64_t tl = run_to_lock(*b, 4 * US);
  check(nm, tl > 0, "locked first");
  b->run_until(b->t + 300000);
  // A disturbance the window cannot hold: the ring 200 MHz fast (0.4 V of control at 0.5 GHz/V).
  int64_t td = b->t;
  b->m.f_step = 200e6;
  size_t nfall = b->lock_fall.size();
  b->run_until(b->t + 3 * US);
  check(nm, b->lock_fall.size() > nfall, "lock falls after the disturbance");
  int64_t tf = b->lock_fall.size() > nfall ? b->lock_fall[nfall] : -1;
  bool lol_rose = false; for (auto x : b->lol_rise) lol_rose |= x == tf;
  check(nm, lol_rose, "lol rises with lock's fall");
  if (on) {
    check(nm, b->recals() == 1, fmt("exactly one auto-recalibration, on lol's rise from lock (%d)", b->recals()));
    if (b->rel.size() >= 2) {
      check_calibration(*b, 1, 16, false);
      check_lock_held(*b, 1, " of the recalibration");
    }
    check_windows(*b);
  } else {
    check(nm, b->recals() == 0 && b->releases() == 1, "no recalibration with auto-recalibrate off");
    check(nm, b->o.lol || b->o.lock, "flags consistent");
  }
  (void)td;
}

// ---- 3. DR-4: fdiv a few ps before, on and after the reference edge while locked ----
static void case_dr4() {
  std::string nm = "dr4_fdiv_at_ref_edge";
  std::printf("run %s\n", nm.c_str());
  std::unique_ptr<Bench> b(make(nm, kGains[1], 16, true));
  int64_t tl = run_to_lock(*b, 4 * US);
  check(nm, tl > 0, "locked first");
  // switch at mid-period, after the loop's own fdiv edge of this period
  b->run_until((b->t / kTref + 1) * kTref + kTref / 2);
  size_t nf = b->lock_fall.size();
  auto drive = [&](std::vector<int> offs, int cycles, const char* what) {
    b->forced = true; b->m.fdiv_forced = true; b->offsets = offs; b->k_off = 1;
    b->forced_base = (b->t / kTref + 1) * kTref; b->m.fdiv_rise_at = b->forced_base + offs[0];
    b->run_until(b->t + (int64_t)cycles * kTref);
    check(nm, b->lock_fall.size() == nf && b->o.lock && !b->o.lol && b->recals() == 0,
          fmt("%s for %d cycles: no false slip, lock held", what, cycles));
  };
  drive({-3, 0, 3, -1, 0, 1, 0, 0, -3, 3, 2, -2}, 120, "fdiv -3..+3 ps around the edge, changing every cycle");
  drive({0}, 80, "fdiv exactly on the reference edge");
  drive({-2}, 80, "fdiv 2 ps before the edge");
  drive({2}, 80, "fdiv 2 ps after the edge");
  drive({-1, 1}, 80, "fdiv alternating 1 ps before and after");
  // The check must be able to fail: one missing fdiv edge is a slip.
  b->offsets = {0}; b->m.fdiv_rise_at = -1; b->forced = false;
  b->run_until(b->t + 2 * kTref);                // no fdiv edge for two periods
  b->forced = true; b->forced_base = (b->t / kTref + 1) * kTref; b->m.fdiv_rise_at = b->forced_base;
  b->run_until(b->t + 10 * kTref);
  check(nm, b->lock_fall.size() > nf && !b->o.lock, "a missing fdiv edge is flagged as a slip (lock falls)");
}

// ---- 4. review2-1: the closest code on each side; band 0 measured ----
static void case_review2_1() {
  {
    std::string nm = "review2_1_closest_above_early";
    std::printf("run %s\n", nm.c_str());
    // Band 32 is 0.1 % above 4 GHz, band 31 1.2 % below: trials 32 (fast), then 16, 24, 28, 30, 31 (slow).
    double step = 3.23e9 / 63, f0 = 4.004e9 - 32 * step;
    Gain g{"shifted", f0, f0 + 3.23e9, 0.5e9};
    std::unique_ptr<Bench> b(make(nm, g, 16, true));
    int64_t tl = run_to_lock(*b, 4 * US);
    b->run_until(b->t + 300000);
    auto bw = b->band_windows(0);
    bool last_two_slow = bw.size() >= 2 && bw[bw.size() - 1]->meas_q <= 4 * 16 * kMB && bw[bw.size() - 2]->meas_q <= 4 * 16 * kMB;
    check(nm, last_two_slow, "the case holds: the last two trials were both too slow");
    check_calibration(*b, 0, 16, false);
    check(nm, !b->rel.empty() && b->rel[0].band == 32, fmt("band 32 chosen (the first trial), not the nearer of the last two (%d)", b->rel.empty() ? -1 : b->rel[0].band));
    check(nm, tl > 0 && b->o.lock, "locks");
    check_windows(*b);
  }
  for (int nearer0 = 1; nearer0 >= 0; --nearer0) {
    std::string nm = nearer0 ? "review2_1_band0_nearer" : "review2_1_band1_nearer";
    std::printf("run %s\n", nm.c_str());
    // Every binary trial too fast; band 0 below 3.5 GHz (N = 14), band 1 above.
    double step = 51e6, f0 = nearer0 ? 3.49e9 : 3.46e9;
    Gain g{"low_end", f0, f0 + 63 * step, 0.5e9};
    std::unique_ptr<Bench> b(make(nm, g, 14, true));
    int64_t tl = run_to_lock(*b, 4 * US);
    b->run_until(b->t + 300000);
    auto bw = b->band_windows(0);
    bool m0 = false; for (auto* w : bw) m0 |= w->band == 0;
    check(nm, m0, "band 0 measured");
    check_calibration(*b, 0, 14, false);
    int want = nearer0 ? 0 : 1;
    check(nm, !b->rel.empty() && b->rel[0].band == want && !b->rel[0].cal_fail, fmt("band %d chosen, no cal_fail", want));
    check(nm, tl > 0 && b->o.lock, "locks");
    check_windows(*b);
  }
}

// ---- 5. DR-8: a count whose window edge sits on a ring edge ----
static void case_dr8() {
  for (int ph = 0; ph < 2; ++ph)
    for (int mode = 0; mode < 4; ++mode) {
      bool ls = mode & 1, le = mode & 2;
      std::string nm = fmt("dr8_edge_%s_start_%s_end_%s", ph ? "p90" : "p0", ls ? "after" : "before", le ? "after" : "before");
      std::printf("run %s\n", nm.c_str());
      // The ring runs at a whole multiple of fref (3.5, 4.0, 4.5 GHz by band; -+250 MHz at V_A/V_B) and
      // changes frequency only on reference edges, so every count window opens and closes exactly on a p0
      // rising edge (ph 0) or a p90 rising edge (ph 1). The quadrant latches at the start and at the end
      // resolve to the side before or after the edge, in all four combinations. The ring ignores vctrl, so
      // the loop is not closed here.
      std::unique_ptr<Bench> b(make(nm, kGains[1], 15, false));
      b->m.edge_aligned = true; b->m.resolve_late = ls; b->m.resolve_late_end = le; b->m.phi = ph ? 0.25 : 0.0;
      b->run_until(1300000);
      // every window's start and end within 1e-6 quarter of a p0 or p90 edge
      int n = 0, off = 0; double worst = 0;
      for (auto& w : b->win) {
        if (w.t_end == 0) continue;
        ++n;
        for (double x : {w.phi_s, w.phi_e}) {
          double d = std::fabs(4 * x - std::round(4 * x));
          worst = std::max(worst, d);
          if (d > 1e-6) ++off;
        }
      }
      check(nm, n >= 8 && off == 0, fmt("the case holds: %d windows, every edge on a ring edge (worst %.1e quarter off)", n, worst));
      check_windows(*b);
      check_calibration(*b, 0, 15, false);
    }
}

// ---- 6. registers ----
static void case_registers() {
  {
    std::string nm = "reg_override";
    std::printf("run %s\n", nm.c_str());
    std::unique_ptr<Bench> b(make(nm, kGains[1], 16, false));
    run_to_lock(*b, 4 * US);
    size_t nw = b->win.size();
    b->at_write(b->t + 1000, 1, 29);
    b->at_write(b->t + 5000, 2, 30);
    b->at_write(b->t + 9000, 0, 0x0B);                 // enable, recalibrate, override
    b->run_until(b->t + 400000);
    check(nm, b->releases() == 2 && b->rel[1].band == 29 && b->rel[1].trim == 30,
          fmt("override: released with band %d trim %d", b->rel.size() > 1 ? b->rel[1].band : -1, b->rel.size() > 1 ? b->rel[1].trim : -1));
    check(nm, b->win.size() == nw, "no count window under override");
    b->at_write(b->t + 1000, 2, 5);
    b->at_write(b->t + 5000, 0, 0x0B);
    b->run_until(b->t + 400000);
    check(nm, b->releases() == 3 && b->rel[2].trim == kTrimMin && b->rel[2].clamp, "a trim override below TRIM_MIN is clamped and flagged");
    b->at_write(b->t + 1000, 0, 0x03);                 // override off, recalibrate
    int64_t tl = run_to_lock(*b, b->t + 4 * US);
    check(nm, b->releases() == 4 && tl > 0, "override off: calibrates and locks");
    if (b->rel.size() >= 4) check_calibration(*b, 3, 16, false);
  }
  {
    // Manual mode from reset: codes and the override written during the bias wait
    std::string nm = "reg_manual";
    std::printf("run %s\n", nm.c_str());
    std::unique_ptr<Bench> b(make(nm, kGains[1], 16, false));
    b->at_write(30000, 1, 29);
    b->at_write(34000, 2, 30);
    b->at_write(38000, 0, 0x0B);                       // enable, recalibrate, override
    b->run_until(400000);
    int64_t d = b->rel.empty() ? -1 : b->rel[0].t - 38000;
    check(nm, b->releases() == 1 && b->rel[0].band == 29 && b->rel[0].trim == 30 && !b->rel[0].cal_fail,
          fmt("override written in the bias wait: released with band %d trim %d", b->rel.empty() ? -1 : b->rel[0].band,
              b->rel.empty() ? -1 : b->rel[0].trim));
    check(nm, d >= 16 * kTref && d <= 18 * kTref,
          fmt("the bias wait ends at the write: release %.1f cycles after it (precharge and V_M, 16)", d / (double)kTref));
    check(nm, b->win.empty(), "no count window in manual mode");
  }
  {
    // a recalibrate write without override keeps the bias wait
    std::string nm2 = "reg_recal_in_bias";
    std::printf("run %s\n", nm2.c_str());
    std::unique_ptr<Bench> c(make(nm2, kGains[1], 16, false));
    c->at_write(30000, 0, 0x03);                       // enable, recalibrate
    c->run_until(400000);
    check(nm2, !c->win.empty() && c->win.front().t_start - 10000 > (25 + 8) * kTref,
          "a recalibrate write without override does not end the bias wait");
  }
  {
    std::string nm = "reg_lock_window";
    std::printf("run %s\n", nm.c_str());
    std::unique_ptr<Bench> b(make(nm, kGains[1], 16, false));
    b->at_write(30000, 3, 16);
    int64_t tl = run_to_lock(*b, 4 * US);
    int64_t d = b->rel.empty() || tl < 0 ? -1 : tl - b->rel[0].t;
    check(nm, d >= 32 * kTref && d <= 34 * kTref, fmt("lock window 16: lock %.0f cycles after release (two windows)", d / (double)kTref));
    b->at_write(b->t + 1000, 3, 2);
    b->at_write(b->t + 5000, 0, 0x03);
    int64_t tl2 = run_to_lock(*b, b->t + 4 * US);
    int64_t d2 = b->rel.size() < 2 || tl2 < 0 ? -1 : tl2 - b->rel[1].t;
    check(nm, d2 >= 16 * kTref && d2 <= 18 * kTref, fmt("lock window 2 is taken as 8: lock %.0f cycles after release", d2 / (double)kTref));
  }
  {
    std::string nm = "reg_enable";
    std::printf("run %s\n", nm.c_str());
    std::unique_ptr<Bench> b(make(nm, kGains[1], 16, true));
    run_to_lock(*b, 4 * US);
    b->at_write(b->t + 1000, 5, 0xFF);                 // not a register: ignored
    b->at_write(b->t + 5000, 7, 0x00);
    b->run_until(b->t + 200000);
    check(nm, b->o.lock && b->recals() == 0, "writes to addresses 5 and 7 change nothing");
    b->at_write(b->t + 1000, 0, 0x04);                 // enable low
    b->run_until(b->t + 20000);
    bool held = b->o.band == kBandRst && b->o.trim == kTrimRst && !b->o.cp_en && b->o.pfd_rst && b->o.div_rst &&
                b->o.sel == 2 && !b->o.lock && b->o.lol;
    check(nm, held, "enable low: the core held as at reset, lock 0, lol 1");
    int64_t t_en = b->t;
    b->at_write(b->t + 1000, 0, 0x05);
    int64_t tl = run_to_lock(*b, b->t + 4 * US);
    check(nm, tl > 0 && b->rel.size() == 2, "enable high again: start-up, calibration and lock");
    if (b->rel.size() == 2)
      check(nm, b->rel[1].t - t_en > (25 + 8) * kTref, "the start-up includes the bias wait");
  }
}

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  std::setvbuf(stdout, nullptr, _IOLBF, 0);
  case_sweep();
  case_bad_ratio();
  case_fail_band(true);
  case_fail_band(false);
  case_ndiv_skew();
  case_reset_mid_cal();
  case_ref_stop();
  case_ratio_change();
  case_ratio_change_mid_cal();
  case_auto_recal(true);
  case_auto_recal(false);
  case_dr4();
  case_review2_1();
  case_dr8();
  case_registers();
  std::printf("tb_checks = %d\n", g_tally.checks);
  std::printf("tb_failures = %d\n", g_tally.failures);
  return 0;
}
