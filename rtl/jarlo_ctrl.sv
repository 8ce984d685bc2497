// jarlo_ctrl: the calibration and lock logic of Jarlo.
//
// Clocked by the 250 MHz reference (port ref_clk: the architecture's `ref`, a keyword in SystemVerilog).
// Start-up sequencer, band search by counting the ring with jarlo_calcnt, gain count at V_A and V_B through
// the calibration tap, pump trim, release of the loop on one reference edge, lock and loss of lock, a
// watchdog on the reference, and a register block. Constants and windows are in jarlo_pkg.
//
// Clock domains:
//  - ref_clk rising: everything but what follows.
//  - ref_clk falling: a two-flop reader of the slip counter. When the loop is locked fdiv's edges sit within
//    picoseconds of the rising reference edge, so anything clocked there that samples the fdiv domain would
//    be metastable; the falling edge is 2 ns away (design review of the plan, DR-4).
//  - fdiv rising: the Gray slip counter and the watchdog. They are held in reset while div_rst is high
//    (the divider is held too, so fdiv is still then).
//
// Registers (write only, reg_we on a reference edge; other addresses are ignored):
//  0 control: bit 0 enable (resets to 1), bit 1 recalibrate (a strobe, not stored), bit 2 auto-recalibrate
//             (resets to 0), bit 3 override (resets to 0: calibration uses registers 1 and 2 for the codes)
//  1 band override [5:0] (resets to BAND_RST)
//  2 trim override [TRIM_BITS-1:0] (resets to TRIM_RST; clamped to TRIM_MIN..TRIM_MAX when applied)
//  3 lock window [7:0], in reference cycles (resets to LOCK_WIN; below LOCK_WIN_MIN is taken as LOCK_WIN_MIN)
// Codes from the override registers are applied by the next calibration (a recalibrate write).
//
// Counter interface (xschem/jarlo_calcnt.sch): cnt is the counter's q10..q0 as it comes, counting down from 0
// after clr, so the count is (2048 - cnt) mod 2048; qs and qe are (p0, p90) latched at the window's start
// and end, as (qs1, qs0) and (qe1, qe0). Elapsed quarter cycles = 4*count + D(qs) - D(qe), within +-1
// quarter, with D(p0, p90) = 2*p90 + (p0 == p90).
//
// trim_clamp is an output the architecture's port list lacks: it says that the last calibration's trim was
// clamped to TRIM_MIN..TRIM_MAX (design review of the first whole loop, WL-10). It is not a failure.
module jarlo_ctrl
  import jarlo_pkg::*;
(
  input  logic        ref_clk,
  input  logic        fdiv,
  input  logic        rst_n,
  input  logic [4:0]  ndiv,
  input  logic        reg_we,
  input  logic [2:0]  reg_addr,
  input  logic [7:0]  reg_wdata,
  input  logic [10:0] cnt,
  input  logic [1:0]  qs,
  input  logic [1:0]  qe,
  input  logic        late,
  output logic [5:0]  band,
  output logic [TRIM_BITS-1:0] trim,
  output logic [2:0]  p,
  output logic [1:0]  s,
  output logic [1:0]  sel,
  output logic        cp_en,
  output logic        pfd_rst,
  output logic        div_rst,
  output logic        cnt_en,
  output logic        cnt_clr,
  output logic        lock,
  output logic        lol,
  output logic        cal_fail,
  output logic        ratio_err,
  output logic        trim_clamp
);

  // Tap selections of jarlo_caltap.
  localparam logic [1:0] TAP_OFF = 2'd0, TAP_A = 2'd1, TAP_M = 2'd2, TAP_B = 2'd3;

  // ---------------------------------------------------------------------------------------------------
  // Reset: asserted at once, released on a reference edge through two flops.
  logic rs1, rst_n_s;
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {rst_n_s, rs1} <= 2'b00;
    else        {rst_n_s, rs1} <= {rs1, 1'b1};

  // ---------------------------------------------------------------------------------------------------
  // Registers.
  logic       r_enable, r_auto, r_override;
  logic [5:0] r_band_ovr;
  logic [TRIM_BITS-1:0] r_trim_ovr;
  logic [7:0] r_lock_win;
  logic       wr_recal;                       // recalibrate strobe of this write
  assign wr_recal = reg_we && reg_addr == 3'd0 && reg_wdata[1];

  always_ff @(posedge ref_clk or negedge rst_n_s)
    if (!rst_n_s) begin
      r_enable   <= 1'b1;
      r_auto     <= 1'b0;
      r_override <= 1'b0;
      r_band_ovr <= 6'(BAND_RST);
      r_trim_ovr <= TRIM_BITS'(TRIM_RST);
      r_lock_win <= 8'(LOCK_WIN);
    end else if (reg_we) begin
      case (reg_addr)
        3'd0: {r_override, r_auto, r_enable} <= {reg_wdata[3], reg_wdata[2], reg_wdata[0]};
        3'd1: r_band_ovr <= reg_wdata[5:0];
        3'd2: r_trim_ovr <= reg_wdata[TRIM_BITS-1:0];
        3'd3: r_lock_win <= reg_wdata;
        default: ;                            // other addresses are ignored
      endcase
    end

  logic [7:0] win_len;
  assign win_len = (r_lock_win < 8'(LOCK_WIN_MIN)) ? 8'(LOCK_WIN_MIN) : r_lock_win;

  // ---------------------------------------------------------------------------------------------------
  // Divide ratio: ndiv passes two flops, and a value is taken only after two equal samples, so a word
  // read while its bits change is never acted on (DR-9). A valid new ratio recalibrates; one outside
  // N_MIN..N_MAX is not applied and raises ratio_err alone.
  logic [4:0] nd1, nd2, nd3, n_taken, n_cur;
  logic       n_new, n_valid, ratio_go;
  always_ff @(posedge ref_clk or negedge rst_n_s)
    if (!rst_n_s) {nd3, nd2, nd1} <= {3{5'(N_RST)}};
    else          {nd3, nd2, nd1} <= {nd2, nd1, ndiv};

  assign n_new   = (nd2 == nd3) && (nd2 != n_taken);
  assign n_valid = (nd2 >= 5'(N_MIN)) && (nd2 <= 5'(N_MAX));
  assign ratio_go = n_new && n_valid && (nd2 != n_cur);   // a valid ratio that differs: recalibrate

  always_ff @(posedge ref_clk or negedge rst_n_s)
    if (!rst_n_s) begin
      n_taken   <= 5'(N_RST);
      n_cur     <= 5'(N_RST);
      ratio_err <= 1'b0;
    end else if (n_new) begin
      n_taken   <= nd2;
      ratio_err <= !n_valid;
      if (n_valid) n_cur <= nd2;
    end

  // Pulse-swallow divider: N = 4P + S, S <= P (P 3 for N 14-15, 4 for N 16-18).
  logic [2:0] p_of_n;
  assign p_of_n = (n_cur >= 5'd16) ? 3'd4 : 3'd3;
  assign p = p_of_n;
  assign s = 2'(n_cur - {p_of_n, 2'b00});

  // ---------------------------------------------------------------------------------------------------
  // Count of the last window, in quarter cycles (signed: 4*0 + 0 - 3 is the smallest).
  function automatic logic [1:0] quad_d(input logic [1:0] q);   // q = (p0, p90)
    return {q[0], ~(q[1] ^ q[0])};
  endfunction
  logic [10:0] cnt_up;
  logic signed [14:0] meas_q /*verilator public_flat_rd*/;
  assign cnt_up = 11'(11'd0 - cnt);
  assign meas_q = $signed({2'b00, cnt_up, 2'b00}) + $signed({13'd0, quad_d(qs)}) - $signed({13'd0, quad_d(qe)});

  // Band-search target N*M_B cycles, in quarters.
  logic signed [14:0] tgt_q;
  assign tgt_q = $signed({10'd0, n_cur} * 15'(4 * M_B));

  // ---------------------------------------------------------------------------------------------------
  // Slip counter (fdiv domain) and its reader on the falling reference edge.
  logic [2:0] fd_bin, fd_gray;
  always_ff @(posedge fdiv or posedge div_rst)
    if (div_rst) begin
      fd_bin  <= 3'd0;
      fd_gray <= 3'd0;
    end else begin
      fd_bin  <= fd_bin + 3'd1;
      fd_gray <= (fd_bin + 3'd1) ^ ((fd_bin + 3'd1) >> 1);
    end

  logic [2:0] sg1, sg2;                        // two flops on the falling reference edge
  always_ff @(negedge ref_clk or negedge rst_n_s)
    if (!rst_n_s) {sg2, sg1} <= 6'd0;
    else          {sg2, sg1} <= {sg1, fd_gray};

  function automatic logic [2:0] gray2bin(input logic [2:0] g);
    return {g[2], g[2] ^ g[1], g[2] ^ g[1] ^ g[0]};
  endfunction
  logic [2:0] sb_prev, sb_now, sb_delta;
  assign sb_now   = gray2bin(sg2);
  assign sb_delta = sb_now - sb_prev;

  // ---------------------------------------------------------------------------------------------------
  // Watchdog on the reference, clocked by fdiv. The reference domain runs a 2-bit Gray count; fdiv samples
  // it through two flops. WD_CYC fdiv cycles with no change set wd_stop, which clears lock and raises lol at
  // once (the reference domain cannot, with no reference). wd_stop stays until the reference domain has
  // seen it and answered (wd_ack), so lock cannot glitch high when the reference comes back.
  logic [1:0] rg_bin, rg_gray;
  always_ff @(posedge ref_clk or negedge rst_n_s)
    if (!rst_n_s) begin
      rg_bin  <= 2'd0;
      rg_gray <= 2'd0;
    end else begin
      rg_bin  <= rg_bin + 2'd1;
      rg_gray <= (rg_bin + 2'd1) ^ ((rg_bin + 2'd1) >> 1);
    end

  logic [1:0] wg1, wg2, wg3;
  logic [2:0] wd_cnt;
  logic       wd_stop, wa1, wa2, wd_ack;
  always_ff @(posedge fdiv or posedge div_rst)
    if (div_rst) begin
      {wg3, wg2, wg1} <= 6'd0;
      {wa2, wa1}      <= 2'b00;
      wd_cnt          <= 3'd0;
      wd_stop         <= 1'b0;
    end else begin
      {wg3, wg2, wg1} <= {wg2, wg1, rg_gray};
      {wa2, wa1}      <= {wa1, wd_ack};
      if (wg3 != wg2)               wd_cnt <= 3'd0;
      else if (wd_cnt != 3'(WD_CYC)) wd_cnt <= wd_cnt + 3'd1;
      if (wa2)                          wd_stop <= 1'b0;     // the reference domain has seen it
      else if (wd_cnt == 3'(WD_CYC - 1) && wg3 == wg2) wd_stop <= 1'b1;
    end

  logic ws1, ws2, ws3;                         // wd_stop into the reference domain
  always_ff @(posedge ref_clk or negedge rst_n_s)
    if (!rst_n_s) {ws3, ws2, ws1} <= 3'b000;
    else          {ws3, ws2, ws1} <= {ws2, ws1, wd_stop};
  assign wd_ack = ws2;
  logic wd_event;                              // the reference came back after a stop
  assign wd_event = ws2 && !ws3;

  // ---------------------------------------------------------------------------------------------------
  // The sequencer.
  typedef enum logic [3:0] {
    S_IDLE,   // enable low: the core held as at reset
    S_BIAS,   // bias wait with the tap at V_M precharging: M_BIAS
    S_PRE,    // tap at V_M precharges the filter: M_PRE
    S_BSET,   // band code applied, counter cleared, ring settles: M_SET
    S_BCNT,   // band count window at V_M: M_B
    S_BRD,    // read the count, keep the closest code on each side, choose the next trial
    S_GSET,   // tap at V_A (or V_B) precharges the filter, counter cleared: M_PRE
    S_GCNT,   // gain count window: M_G
    S_GRD,    // read C_A (or C_B)
    S_VM,     // tap back at V_M for M_PRE; the trim division runs
    S_RUN     // released: the loop runs, lock and loss of lock are judged
  } state_t;
  state_t st;

  logic [7:0] tmr;                             // cycles in the present state
  // Band search.
  logic [2:0] b_step;                          // trial number 0..BAND_STEPS-1
  logic       b_zero;                          // the band 0 trial is running
  logic signed [7:0] b_lo, b_hi;               // open interval of codes still to try
  logic       ab_v, be_v;                      // closest code above (too fast) and below the target
  logic [5:0] ab_code, be_code;
  logic signed [14:0] ab_q, be_q;
  // Gain.
  logic       g_b;                             // 0: counting at V_A, 1: at V_B
  logic signed [14:0] ca_q;                    // C_A (quarters)
  logic       g_fail;                          // dC outside DC_MIN_Q..DC_MAX_Q
  // Trim division: trim = floor((num + 2 dC) / (4 dC)) = round(TRIM_K_X16 * N / (4 dC)), 7 quotient bits
  // after a check that the quotient is below 128 (it is then clamped anyway).
  logic [19:0] dv_rem;
  logic [11:0] dv_den;
  logic [6:0]  dv_q;
  logic [2:0]  dv_i;
  logic        dv_run, dv_ovf;
  // Lock.
  logic [7:0] w_tmr;                           // position in the lock window
  logic       w_slip, w_late;                  // this window saw a slip / late
  logic       w_late_prev;                     // the last window saw late
  logic [1:0] w_clean;                         // clean windows in a row (0..2)
  logic       armed;                           // the first fdiv edge after release has come
  logic       lock_q, lol_q, late_q;
  logic       use_ovr;                         // this calibration takes the override codes

  // Measurement at the read edge: too fast when the count exceeds the target.
  logic       fast;
  assign fast = meas_q > tgt_q;

  // Next binary trial after this read.
  logic signed [7:0] nlo, nhi;
  logic [5:0] nmid;                           // next code: the middle of [nlo, nhi], rounded up
  assign nlo  = fast ? b_lo : $signed({2'b00, band}) + 8'sd1;
  assign nhi  = fast ? $signed({2'b00, band}) - 8'sd1 : b_hi;
  assign nmid = 6'((nlo + nhi + 8'sd1) >>> 1);

  // Closest code on each side, including this read.
  logic       ab_v_n, be_v_n;
  logic [5:0] ab_code_n, be_code_n;
  logic signed [14:0] ab_q_n, be_q_n;
  always_comb begin
    {ab_v_n, ab_code_n, ab_q_n} = {ab_v, ab_code, ab_q};
    {be_v_n, be_code_n, be_q_n} = {be_v, be_code, be_q};
    if (fast && (!ab_v || meas_q < ab_q))        {ab_v_n, ab_code_n, ab_q_n} = {1'b1, band, meas_q};
    else if (!fast && (!be_v || meas_q > be_q))  {be_v_n, be_code_n, be_q_n} = {1'b1, band, meas_q};
  end

  // End of the search: the nearer of the closest codes on each side (review2-1). Every trial too fast
  // and band 0 still too fast, or every trial too slow up to band 63: failure.
  logic       bs_fail;
  logic [5:0] bs_band;
  always_comb begin
    bs_fail = !ab_v_n || !be_v_n;
    if (bs_fail)                                 bs_band = 6'(BAND_RST);
    else if ((ab_q_n - tgt_q) < (tgt_q - be_q_n)) bs_band = ab_code_n;
    else                                         bs_band = be_code_n;   // a tie goes to the slower code
  end
  logic bs_more, bs_zero_next;
  assign bs_more      = !b_zero && (b_step != 3'(BAND_STEPS - 1)) && (nlo <= nhi);
  assign bs_zero_next = !b_zero && !bs_more && !be_v_n && ab_v_n && ab_code_n == 6'd1;

  // Gain count at the V_B read, and its plausible range (signed, so that a negative dC is out of it).
  localparam logic signed [14:0] DC_MIN_S = 15'(DC_MIN_Q);
  localparam logic signed [14:0] DC_MAX_S = 15'(DC_MAX_Q);
  logic signed [14:0] dq_n;
  assign dq_n = meas_q - ca_q;

  // Division start values (valid in the cycle of the V_B read).
  logic [19:0] num_n, den4_n;
  assign num_n  = 20'({15'd0, n_cur} * 20'(TRIM_K_X16)) + 20'({dq_n, 1'b0});
  assign den4_n = 20'({dq_n, 2'b00});

  // Lock terms of this edge (used in S_RUN).
  logic slip_now, w_end, clean, lost;
  assign slip_now = armed && (sb_delta != 3'd1);
  assign w_end    = (w_tmr == win_len - 8'd1);
  assign clean    = !(w_slip || slip_now) && !(w_late || late_q);
  assign lost     = lock_q && (slip_now || wd_event || (w_end && (w_late || late_q) && w_late_prev));

  // Requests that start a calibration from any state past the bias wait.
  logic cal_req;
  assign cal_req = wr_recal || ratio_go;

  always_ff @(posedge ref_clk or negedge rst_n_s)
    if (!rst_n_s) begin
      st <= S_BIAS;  tmr <= '0;
      band <= 6'(BAND_RST);  trim <= TRIM_BITS'(TRIM_RST);
      sel <= TAP_M;  cp_en <= 1'b0;  pfd_rst <= 1'b1;  div_rst <= 1'b1;
      cnt_en <= 1'b0;  cnt_clr <= 1'b1;
      lock_q <= 1'b0;  lol_q <= 1'b1;  cal_fail <= 1'b0;  trim_clamp <= 1'b0;
      b_step <= '0;  b_zero <= 1'b0;  b_lo <= '0;  b_hi <= 8'sd63;
      ab_v <= 1'b0;  be_v <= 1'b0;  ab_code <= '0;  be_code <= '0;  ab_q <= '0;  be_q <= '0;
      g_b <= 1'b0;  ca_q <= '0;  g_fail <= 1'b0;
      dv_rem <= '0;  dv_den <= '0;  dv_q <= '0;  dv_i <= '0;  dv_run <= 1'b0;  dv_ovf <= 1'b0;
      w_tmr <= '0;  w_slip <= 1'b0;  w_late <= 1'b0;  w_late_prev <= 1'b0;  w_clean <= '0;
      armed <= 1'b0;  sb_prev <= '0;  late_q <= 1'b0;  use_ovr <= 1'b0;
    end else begin
      late_q  <= late;
      sb_prev <= sb_now;
      tmr     <= tmr + 8'd1;
      cnt_clr <= 1'b0;

      if (!r_enable) begin
        // Held as at reset until enable returns; then the whole start-up again.
        st <= S_IDLE;  tmr <= '0;
        band <= 6'(BAND_RST);  trim <= TRIM_BITS'(TRIM_RST);
        sel <= TAP_M;  cp_en <= 1'b0;  pfd_rst <= 1'b1;  div_rst <= 1'b1;  cnt_en <= 1'b0;
        lock_q <= 1'b0;  lol_q <= 1'b1;  cal_fail <= 1'b0;  trim_clamp <= 1'b0;
      end else if (st == S_IDLE) begin
        st <= S_BIAS;  tmr <= '0;
      end else if (cal_req && st != S_BIAS) begin
        // A recalibrate write or a valid new ratio: calibrate from the precharge, the pump off and the
        // detector and divider held; cal_fail clears (it blocks auto-recalibration until now).
        st <= S_PRE;  tmr <= '0;
        sel <= TAP_M;  cp_en <= 1'b0;  pfd_rst <= 1'b1;  div_rst <= 1'b1;  cnt_en <= 1'b0;
        lock_q <= 1'b0;  lol_q <= 1'b1;  cal_fail <= 1'b0;  trim_clamp <= 1'b0;
      end else begin
        case (st)
          S_BIAS:
            if (tmr == 8'(M_BIAS - 1)) begin st <= S_PRE; tmr <= '0; end

          S_PRE:
            if (tmr == 8'(M_PRE - 1)) begin
              tmr <= '0;
              use_ovr <= r_override;
              if (r_override) begin
                // Codes from the registers; the tap stays at V_M for one more precharge, then release.
                band <= r_band_ovr;
                // TRIM_MAX is the code's full scale: only the low end clamps.
                trim <= (r_trim_ovr < TRIM_BITS'(TRIM_MIN)) ? TRIM_BITS'(TRIM_MIN) : r_trim_ovr;
                trim_clamp <= r_trim_ovr < TRIM_BITS'(TRIM_MIN);
                dv_run <= 1'b0;
                st <= S_VM;
              end else begin
                band <= 6'(BAND_RST);  cnt_clr <= 1'b1;
                b_step <= '0;  b_zero <= 1'b0;  b_lo <= '0;  b_hi <= 8'sd63;
                ab_v <= 1'b0;  be_v <= 1'b0;
                st <= S_BSET;
              end
            end

          S_BSET:
            if (tmr == 8'(M_SET - 1)) begin st <= S_BCNT; tmr <= '0; cnt_en <= 1'b1; end

          S_BCNT:
            if (tmr == 8'(M_B - 1)) begin st <= S_BRD; tmr <= '0; cnt_en <= 1'b0; end

          S_BRD: begin
            // One edge after the window closed: the counter's outputs are settled.
            {ab_v, ab_code, ab_q} <= {ab_v_n, ab_code_n, ab_q_n};
            {be_v, be_code, be_q} <= {be_v_n, be_code_n, be_q_n};
            b_lo <= nlo;  b_hi <= nhi;  tmr <= '0;  cnt_clr <= 1'b1;
            if (bs_more) begin
              band <= nmid;  b_step <= b_step + 3'd1;  st <= S_BSET;
            end else if (bs_zero_next) begin
              band <= 6'd0;  b_zero <= 1'b1;  st <= S_BSET;        // band 1 still too fast: measure band 0
            end else if (bs_fail) begin
              // Park: band BAND_RST, trim TRIM_RST, cal_fail; lol stays high. The loop is released there.
              band <= 6'(BAND_RST);  trim <= TRIM_BITS'(TRIM_RST);  cal_fail <= 1'b1;
              dv_run <= 1'b0;  st <= S_VM;
            end else begin
              band <= bs_band;  sel <= TAP_A;  g_b <= 1'b0;  st <= S_GSET;
            end
          end

          S_GSET:
            if (tmr == 8'(M_PRE - 1)) begin st <= S_GCNT; tmr <= '0; cnt_en <= 1'b1; end

          S_GCNT:
            if (tmr == 8'(M_G - 1)) begin st <= S_GRD; tmr <= '0; cnt_en <= 1'b0; end

          S_GRD: begin
            tmr <= '0;
            if (!g_b) begin
              ca_q <= meas_q;  g_b <= 1'b1;  sel <= TAP_B;  cnt_clr <= 1'b1;  st <= S_GSET;
            end else begin
              sel <= TAP_M;  st <= S_VM;
              g_fail <= (dq_n < DC_MIN_S) || (dq_n > DC_MAX_S);
              dv_rem <= num_n;  dv_den <= den4_n[11:0];  dv_q <= '0;  dv_i <= 3'd6;
              dv_ovf <= num_n >= (den4_n << 7);
              dv_run <= 1'b1;
            end
          end

          S_VM: begin
            // Restoring division, one quotient bit a cycle, most significant first.
            if (dv_run) begin
              if (dv_rem >= (20'(dv_den) << dv_i)) begin
                dv_rem <= dv_rem - (20'(dv_den) << dv_i);
                dv_q[dv_i] <= 1'b1;
              end
              if (dv_i == 3'd0) dv_run <= 1'b0;
              else              dv_i <= dv_i - 3'd1;
            end
            if (tmr == 8'(M_PRE - 1)) begin
              // dv_run has ended (7 bits in M_PRE = 8 cycles). Gain out of range: park as a failure.
              if (!use_ovr && !cal_fail) begin
                if (g_fail) begin
                  band <= 6'(BAND_RST);  trim <= TRIM_BITS'(TRIM_RST);  cal_fail <= 1'b1;
                end else if (dv_ovf) begin                  // quotient 128 or more: TRIM_MAX is full scale
                  trim <= TRIM_BITS'(TRIM_MAX);  trim_clamp <= 1'b1;
                end else if (dv_q < 7'(TRIM_MIN)) begin
                  trim <= TRIM_BITS'(TRIM_MIN);  trim_clamp <= 1'b1;
                end else begin
                  trim <= TRIM_BITS'(dv_q);
                end
              end
              // Release on this one edge: tap open, pump on, detector and divider out of reset.
              sel <= TAP_OFF;  cp_en <= 1'b1;  pfd_rst <= 1'b0;  div_rst <= 1'b0;
              w_tmr <= '0;  w_slip <= 1'b0;  w_late <= 1'b0;  w_late_prev <= 1'b0;  w_clean <= '0;
              armed <= 1'b0;
              st <= S_RUN;  tmr <= '0;
            end
          end

          S_RUN: begin
            // Lock: two windows in a row with no slip and late low. Loss (lock high before): a slip, late in
            // two windows in a row, or the watchdog. Auto-recalibration fires only on that rise of lol.
            // After a failed calibration lock is never judged: lol stays high.
            if (sb_delta != 3'd0) armed <= 1'b1;
            w_tmr  <= w_end ? 8'd0 : w_tmr + 8'd1;
            w_slip <= w_end ? 1'b0 : (w_slip || slip_now);
            w_late <= w_end ? 1'b0 : (w_late || late_q);
            if (w_end) w_late_prev <= w_late || late_q;
            if (cal_fail) begin
              lock_q <= 1'b0;  lol_q <= 1'b1;
            end else if (lost) begin
              lock_q <= 1'b0;  lol_q <= 1'b1;  w_clean <= '0;
              if (r_auto) begin
                st <= S_PRE;  tmr <= '0;
                sel <= TAP_M;  cp_en <= 1'b0;  pfd_rst <= 1'b1;  div_rst <= 1'b1;  trim_clamp <= 1'b0;
              end
            end else if (w_end) begin
              if (!clean)                   w_clean <= '0;
              else if (w_clean != 2'd2)     w_clean <= w_clean + 2'd1;
              if (clean && w_clean == 2'd1) begin lock_q <= 1'b1;  lol_q <= 1'b0; end
            end
          end

          default: begin st <= S_IDLE; tmr <= '0; end
        endcase
      end
    end

  // The watchdog acts without the reference.
  assign lock = lock_q && !wd_stop;
  assign lol  = lol_q || wd_stop;

endmodule
