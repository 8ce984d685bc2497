// Logic reset test
`timescale 1ns / 1ps

module reset_tb;
  import jarlo_pkg::*;

  localparam realtime T_REF = 4.0;
  localparam int RESET_CYCLES = 4;
  localparam int CHECK_CYCLES = 200;
  localparam int OUTPUTS = 15;

  logic        ref_clk;
  logic        fdiv = 1'b0;
  logic        rst_n;
  logic [4:0]  ndiv;
  logic        reg_we;
  logic [2:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic [10:0] cnt;
  logic [1:0]  qs;
  logic [1:0]  qe;
  logic        late;

  logic [5:0]  band;
  logic [TRIM_BITS-1:0] trim;
  logic [2:0]  p;
  logic [1:0]  s;
  logic [1:0]  sel;
  logic        cp_en, pfd_rst, div_rst, cnt_en, cnt_clr, lock, lol, cal_fail, ratio_err, trim_clamp;

  jarlo_ctrl dut (.*);

  string   names [OUTPUTS];
  int      unknown_edges [OUTPUTS];
  realtime first_unknown [OUTPUTS];
  int      edges;

  // Run the reference, rising at 1 ns + k * T_REF
  initial begin
    ref_clk = 1'b0;
    #(T_REF / 4);
    forever begin
      ref_clk = 1'b1;
      #(T_REF / 2);
      ref_clk = 1'b0;
      #(T_REF / 2);
    end
  end

  // Hold fdiv low while the divider is held, then follow the reference 10 ps late, as in lock
  always @(ref_clk) fdiv <= #0.01 ref_clk && div_rst === 1'b0;

  // Count the edges at which each output is unknown
  task automatic check(input int index, input string name, input logic [7:0] value);
    names[index] = name;
    if ($isunknown(value)) begin
      if (unknown_edges[index] == 0) first_unknown[index] = $realtime;
      unknown_edges[index]++;
    end
  endtask

  task automatic check_outputs();
    check(0, "band", band);
    check(1, "trim", trim);
    check(2, "p", p);
    check(3, "s", s);
    check(4, "sel", sel);
    check(5, "cp_en", cp_en);
    check(6, "pfd_rst", pfd_rst);
    check(7, "div_rst", div_rst);
    check(8, "cnt_en", cnt_en);
    check(9, "cnt_clr", cnt_clr);
    check(10, "lock", lock);
    check(11, "lol", lol);
    check(12, "cal_fail", cal_fail);
    check(13, "ratio_err", ratio_err);
    check(14, "trim_clamp", trim_clamp);
  endtask

  initial begin
    int failures;

    // Drive every input to a known value
    rst_n     = 1'b0;
    ndiv      = 5'(N_RST);
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 8'd0;
    cnt       = 11'(2048 - N_RST * M_B);
    qs        = 2'b00;
    qe        = 2'b00;
    late      = 1'b0;
    foreach (unknown_edges[i]) unknown_edges[i] = 0;
    edges = 0;

    // Release reset a quarter period before a rising edge
    #(RESET_CYCLES * T_REF);
    rst_n = 1'b1;
    $display("run reset: rst_n low for %0d reference cycles, released at %0.3f ns", RESET_CYCLES, $realtime);

    // Sample every output a quarter period after each edge
    repeat (2 * CHECK_CYCLES) begin
      @(ref_clk);
      #(T_REF / 4);
      check_outputs();
      edges++;
    end
    $display("  info reset: %0d reference edges checked, the last at %0.3f ns", edges, $realtime - T_REF / 4);

    // Report each output once
    failures = 0;
    for (int i = 0; i < OUTPUTS; i++) begin
      if (unknown_edges[i] == 0) begin
        $display("  pass reset: %s known at every edge", names[i]);
      end else begin
        $display("  FAIL reset: %s unknown at %0.3f ns, at %0d of %0d edges", names[i],
                 first_unknown[i] - T_REF / 4, unknown_edges[i], edges);
        failures++;
      end
    end
    $display("reset_checks = %0d", OUTPUTS);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
