`timescale 1ns/1ps

// Digital side of the overrange runs, sar_logic with calib's trims held on its pins
module overrange_top #(
    // Trims of MSBs 9 down to 5, six bits each, as calib wrote them
    parameter logic [29:0] TRIM_P = 30'd0,
    parameter logic [29:0] TRIM_N = 30'd0,
    parameter int RESTART_CYCLE = 40,
    parameter int CODES = 3,
    // Second restart with every trim at 0, then the trims written TRIM_DELAY cycles after its release.
    // A TRIM_CYCLE of 0 leaves this part out.
    parameter int TRIM_CYCLE = 0,
    parameter int TRIM_DELAY = 4,
    parameter int TRIM_CODES = 0
) (
    input  logic [1:0]  in,
    output logic [15:0] out6,
    output logic [31:0] out5,
    output logic [31:0] out4,
    output logic [31:0] out3,
    output logic [31:0] out2,
    output logic [31:0] out1,
    output logic [31:0] out0
);

  logic clk;
  logic cmp;

  assign clk = in[1];
  assign cmp = in[0];

  logic        boot_n;
  logic        restart_n = 1'b1;
  logic        rst_n;
  logic [5:0]  trim_p [5:9];
  logic [5:0]  trim_n [5:9];

  logic        tps, tps_lsb, cmp_clk, smp;
  logic [25:0] smp_trimp, smp_trimn;
  logic [37:0] up_p, dn_p, up_n, dn_n;
  logic [9:0]  code;
  logic        code_valid;
  logic [7:0]  err;
  logic        err_valid;
  logic        err_flag;
  logic        busy;

  assign rst_n = boot_n & restart_n;

  sar_logic logic_core (
    .clk, .rst_n, .cmp, .test_en(1'b0), .test_side(1'b0), .test_sel(3'd0),
    .trimp5(trim_p[5][4:0]), .trimp6(trim_p[6][4:0]), .trimp7(trim_p[7][4:0]), .trimp8(trim_p[8][4:0]),
    .trimp9(trim_p[9]),
    .trimn5(trim_n[5][4:0]), .trimn6(trim_n[6][4:0]), .trimn7(trim_n[7][4:0]), .trimn8(trim_n[8][4:0]),
    .trimn9(trim_n[9]),
    .tps, .tps_lsb, .cmp_clk, .smp, .smp_trimp, .smp_trimn, .up_p, .dn_p, .up_n, .dn_n,
    .code, .code_valid, .err, .err_valid, .err_flag, .busy
  );

  // Output slices as in calib_top
  logic [207:0] out;

  assign out = {tps, tps_lsb, cmp_clk, smp, smp_trimp, smp_trimn, up_p, dn_p, up_n, dn_n};
  assign {out6, out5, out4, out3, out2, out1, out0} = out;

  int  cycle = 0;
  real last_sample = 0.0;

  always @(posedge clk)
    cycle = cycle + 1;

  // Tracking starts with SMP and ends at the sampling instant, when TPS opens
  always @(posedge smp)
    if (boot_n)
      $display("overrange: track t_ns=%0.3f", $realtime);

  always @(negedge tps) begin
    last_sample = $realtime;
    if (boot_n)
      $display("overrange: sample t_ns=%0.3f", $realtime);
  end

  task automatic set_trims(input logic [29:0] p, input logic [29:0] n);
    for (int k = 5; k < 10; k++) begin
      trim_p[k] = p[6 * (k - 5) +: 6];
      trim_n[k] = n[6 * (k - 5) +: 6];
    end
  endtask

  task automatic restart_at(input int at);
    while (cycle < at)
      @(negedge clk);
    restart_n = 1'b0;
    @(negedge clk);
    restart_n = 1'b1;
    $display("overrange: restart t_ns=%0.3f", $realtime);
  endtask

  task automatic read_codes(input int first, input int count);
    for (int n = first; n < first + count; n++) begin
      do @(negedge clk); while (!code_valid);
      $display("overrange: code n=%0d code=%0d t_sample_ns=%0.3f t_ns=%0.3f", n, code, last_sample, $realtime);
    end
  endtask

  initial begin
    #0 boot_n = 1'b0;
    set_trims(TRIM_P, TRIM_N);
    repeat (2) @(posedge clk);
    @(negedge clk);
    boot_n = 1'b1;

    // The conversions after boot only let the analog side settle from its initial state
    restart_at(RESTART_CYCLE);
    read_codes(0, CODES);

    if (TRIM_CYCLE > 0) begin
      while (cycle < TRIM_CYCLE)
        @(negedge clk);
      set_trims(30'd0, 30'd0);
      restart_at(TRIM_CYCLE);
      repeat (TRIM_DELAY) @(negedge clk);
      set_trims(TRIM_P, TRIM_N);
      $display("overrange: trims written t_ns=%0.3f", $realtime);
      read_codes(CODES, TRIM_CODES);
    end
    $display("overrange: done");
  end

endmodule
