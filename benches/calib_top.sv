`timescale 1ns/1ps

// Digital side of the calib bench, sar_logic with the production tester around it
module calib_top #(
    parameter int MEAS_CYCLE = 240,
    parameter int CODES = 7,
    // Words read for each MSB. The transients carry no noise and repeat a word to within a count, so
    // calib trims from one word as from tester::WORDS equal ones; the calib_words bench reads them all.
    parameter int WORDS = 1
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
  logic        test_en = 1'b0;
  logic        test_side = 1'b0;
  logic [2:0]  test_sel = 3'd0;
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
    .clk, .rst_n, .cmp, .test_en, .test_side, .test_sel,
    .trimp5(trim_p[5][4:0]), .trimp6(trim_p[6][4:0]), .trimp7(trim_p[7][4:0]), .trimp8(trim_p[8][4:0]),
    .trimp9(trim_p[9]),
    .trimn5(trim_n[5][4:0]), .trimn6(trim_n[6][4:0]), .trimn7(trim_n[7][4:0]), .trimn8(trim_n[8][4:0]),
    .trimn9(trim_n[9]),
    .tps, .tps_lsb, .cmp_clk, .smp, .smp_trimp, .smp_trimn, .up_p, .dn_p, .up_n, .dn_n,
    .code, .code_valid, .err, .err_valid, .err_flag, .busy
  );

  // The Icarus bridge handles ports of at most 32 bits, so the 208-bit output is cut into slices
  // (out6 = out[207:192], then 32 bits a slice). The deck still lists the 208 nodes from out[207] down.
  logic [207:0] out;

  assign out = {tps, tps_lsb, cmp_clk, smp, smp_trimp, smp_trimn, up_p, dn_p, up_n, dn_n};
  assign {out6, out5, out4, out3, out2, out1, out0} = out;

  // Rising clock edges since the start
  int  cycle = 0;
  bit  words_done = 1'b0;
  bit  late = 1'b0;

  always @(posedge clk) begin
    cycle = cycle + 1;
    if (cycle == MEAS_CYCLE && !words_done) begin
      late = 1'b1;
      $display("calib: error tester late");
    end
  end

  // Sampling instants: TPS opens on the falling clock edge that takes each sample
  real last_sample = 0.0;

  always @(negedge tps) begin
    last_sample = $realtime;
    if (boot_n)
      $display("calib: sample t_ns=%0.3f", $realtime);
  end

  // Four-phase handshake: the selection is set and test_en raised while err_valid is low, and test_en
  // falls once err is read. A flagged word is never trimmed from, so it stops the run.
  task automatic read_word(input logic side, input int msb, output int value);
    test_side = side;
    test_sel = 3'(msb - 5);
    @(negedge clk);
    test_en = 1'b1;
    do @(negedge clk); while (!err_valid);
    value = $signed(err);
    if (err_flag)
      $display("calib: error flagged word side=%s msb=%0d err=%0d t_ns=%0.3f", side ? "N" : "P", msb, value,
               $realtime);
    test_en = 1'b0;
    do @(negedge clk); while (err_valid);
  endtask

  task automatic trim_msb(input logic side, input int msb);
    int value, sum, trim;
    string values;
    sum = 0;
    values = "";
    for (int n = 0; n < WORDS; n++) begin
      read_word(side, msb, value);
      sum += value;
      values = tester::word_list(values, value);
    end
    trim = tester::trim_code(msb, sum, WORDS);
    if (side)
      trim_n[msb] = 6'(trim);
    else
      trim_p[msb] = 6'(trim);
    $display("calib: word side=%s msb=%0d err=%s trim=%0d t_ns=%0.3f",
             side ? "N" : "P", msb, values, trim, $realtime);
  endtask

  initial begin
    // Assert the reset after time zero so that the asynchronous reset sees an edge
    #0 boot_n = 1'b0;
    for (int k = 5; k < 10; k++) begin
      trim_p[k] = 6'(tester::mid(k));
      trim_n[k] = 6'(tester::mid(k));
    end
    repeat (2) @(posedge clk);
    @(negedge clk);
    boot_n = 1'b1;

    // Offset before trim: one conversion of the 0 V input with every trim at mid-code
    do @(negedge clk); while (!code_valid);
    $display("calib: before code=%0d t_sample_ns=%0.3f t_ns=%0.3f", code, last_sample, $realtime);

    // Smallest MSB first, P side then N side
    for (int side = 0; side < 2; side++)
      for (int k = 5; k < 10; k++)
        trim_msb(side[0], k);
    words_done = 1'b1;

    if (!late) begin
      $display("calib: trims P=%0d,%0d,%0d,%0d,%0d N=%0d,%0d,%0d,%0d,%0d",
               trim_p[5], trim_p[6], trim_p[7], trim_p[8], trim_p[9],
               trim_n[5], trim_n[6], trim_n[7], trim_n[8], trim_n[9]);

      // Restart the conversions aligned to the measurement cycle
      while (cycle < MEAS_CYCLE)
        @(negedge clk);
      restart_n = 1'b0;
      @(negedge clk);
      restart_n = 1'b1;

      for (int n = 0; n < CODES; n++) begin
        do @(negedge clk); while (!code_valid);
        $display("calib: code n=%0d code=%0d t_sample_ns=%0.3f t_ns=%0.3f", n, code, last_sample, $realtime);
      end
      $display("calib: done");
    end
  end

endmodule
