// jarlo_cal_top: jarlo_ctrl wrapped for ngspice's d_cosim (bench `cal`, bench/cal/cal.tcl).
// d_cosim through Verilator takes one input and one output vector (vlnggen reorders separate ports).
// In this deck there is no divider and no detector: fdiv and late are held low, and no register is written
// (reset values: enable on, auto-recalibrate off, no override). Bench wrapper, not part of the product.
//   din[0] ref_clk, din[1] rst_n, din[12:2] cnt (q10..q0), din[14:13] qs (qs1, qs0), din[16:15] qe,
//   din[21:17] ndiv
//   dout[5:0] band, dout[12:6] trim, dout[14:13] sel, dout[15] cnt_en, dout[16] cnt_clr, dout[17] cp_en,
//   dout[18] div_rst, dout[19] cal_fail, dout[20] trim_clamp, dout[21] pfd_rst
// It prints each count the logic reads and the codes at the loop's release, with reference cycles since
// reset was released.
module jarlo_cal_top (input wire [21:0] din, output wire [21:0] dout);
  wire [5:0] band;
  wire [6:0] trim;
  wire [2:0] p;
  wire [1:0] s, sel;
  wire cp_en, pfd_rst, div_rst, cnt_en, cnt_clr, lock, lol, cal_fail, ratio_err, trim_clamp;
  jarlo_ctrl u (
    .ref_clk(din[0]), .fdiv(1'b0), .rst_n(din[1]), .ndiv(din[21:17]),
    .reg_we(1'b0), .reg_addr(3'd0), .reg_wdata(8'd0),
    .cnt(din[12:2]), .qs(din[14:13]), .qe(din[16:15]), .late(1'b0),
    .band(band), .trim(trim), .p(p), .s(s), .sel(sel), .cp_en(cp_en), .pfd_rst(pfd_rst), .div_rst(div_rst),
    .cnt_en(cnt_en), .cnt_clr(cnt_clr), .lock(lock), .lol(lol), .cal_fail(cal_fail), .ratio_err(ratio_err),
    .trim_clamp(trim_clamp));
  assign dout = {pfd_rst, trim_clamp, cal_fail, div_rst, cp_en, cnt_clr, cnt_en, sel, trim, band};

  reg en_q = 1'b0, cp_q = 1'b0;
  integer cyc = 0;
  always @(posedge din[0]) begin
    if (din[1]) cyc <= cyc + 1;
    en_q <= cnt_en;
    cp_q <= cp_en;
    if (en_q && !cnt_en)
      $display("cal_read cycle=%0d band=%0d sel=%0d cnt=%0d qs=%0d qe=%0d quarters=%0d",
               cyc, band, sel, din[12:2], din[14:13], din[16:15], u.meas_q);
    if (!cp_q && cp_en)
      $display("cal_release cycle=%0d band=%0d trim=%0d cal_fail=%0d trim_clamp=%0d",
               cyc, band, trim, cal_fail, trim_clamp);
  end
endmodule
