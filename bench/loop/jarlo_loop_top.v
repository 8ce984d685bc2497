// jarlo_ctrl for the whole-loop deck
// d_cosim through Verilator takes one input and one output vector (vlnggen reorders separate ports).
// No counter in this deck: cnt, qs and qe are held, and the loop runs in manual mode (codes written).
//   din[0] ref_clk, din[1] rst_n, din[2] fdiv, din[3] late, din[4] reg_we, din[7:5] reg_addr,
//   din[15:8] reg_wdata, din[20:16] ndiv
//   dout[5:0] band, dout[12:6] trim, dout[15:13] p, dout[17:16] s, dout[18] cp_en, dout[19] pfd_rst,
//   dout[20] div_rst, dout[21] lock, dout[22] lol, dout[23] cal_fail, dout[24] trim_clamp
module jarlo_loop_top (input wire [20:0] din, output wire [24:0] dout);
  wire [5:0] band;
  wire [6:0] trim;
  wire [2:0] p;
  wire [1:0] s, sel;
  wire cp_en, pfd_rst, div_rst, cnt_en, cnt_clr, lock, lol, cal_fail, ratio_err, trim_clamp;
  jarlo_ctrl u (
    .ref_clk(din[0]), .fdiv(din[2]), .rst_n(din[1]), .ndiv(din[20:16]),
    .reg_we(din[4]), .reg_addr(din[7:5]), .reg_wdata(din[15:8]),
    .cnt(11'd0), .qs(2'd0), .qe(2'd0), .late(din[3]),
    .band(band), .trim(trim), .p(p), .s(s), .sel(sel), .cp_en(cp_en), .pfd_rst(pfd_rst), .div_rst(div_rst),
    .cnt_en(cnt_en), .cnt_clr(cnt_clr), .lock(lock), .lol(lol), .cal_fail(cal_fail), .ratio_err(ratio_err),
    .trim_clamp(trim_clamp));
  assign dout = {trim_clamp, cal_fail, lol, lock, div_rst, pfd_rst, cp_en, s, p, trim, band};

  // Report release, lock and lol with reference cycles since reset
  reg cp_q = 1'b0, lock_q = 1'b0, lol_q = 1'b1;
  integer cyc = 0;
  always @(posedge din[0]) begin
    if (din[1]) cyc <= cyc + 1;
    cp_q <= cp_en;
    lock_q <= lock;
    lol_q <= lol;
    if (!cp_q && cp_en)
      $display("loop_release cycle=%0d band=%0d trim=%0d p=%0d s=%0d cal_fail=%0d", cyc, band, trim, p, s, cal_fail);
    if (!lock_q && lock) $display("loop_lock cycle=%0d", cyc);
    if (!lol_q && lol) $display("loop_lol cycle=%0d", cyc);
  end
endmodule
