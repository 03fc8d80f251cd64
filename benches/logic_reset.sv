`timescale 1ns/1ps

// Reset test of sar_logic: reset from time 0 with the clock running and every input unknown until release
module logic_reset;

  localparam real PERIOD = 125.0;
  localparam int OUTPUTS = 16;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp;
  logic       test_en;
  logic       test_side;
  logic [2:0] test_sel;
  logic [4:0] trimp5, trimp6, trimp7, trimp8, trimn5, trimn6, trimn7, trimn8;
  logic [5:0] trimp9, trimn9;

  logic        tps, tps_lsb, cmp_clk, smp;
  logic [25:0] smp_trimp, smp_trimn;
  logic [37:0] up_p, dn_p, up_n, dn_n;
  logic [9:0]  code;
  logic        code_valid;
  logic [7:0]  err;
  logic        err_valid;
  logic        err_flag;
  logic        busy;

  sar_logic dut (
    .clk, .rst_n, .cmp, .test_en, .test_side, .test_sel,
    .trimp5, .trimp6, .trimp7, .trimp8, .trimp9, .trimn5, .trimn6, .trimn7, .trimn8, .trimn9,
    .tps, .tps_lsb, .cmp_clk, .smp, .smp_trimp, .smp_trimn, .up_p, .dn_p, .up_n, .dn_n,
    .code, .code_valid, .err, .err_valid, .err_flag, .busy
  );

  always #(PERIOD / 2) clk = ~clk;

  // Inputs
  task automatic unknown_inputs();
    cmp = 1'bx;
    test_en = 1'bx;
    test_side = 1'bx;
    test_sel = 'x;
    {trimp5, trimp6, trimp7, trimp8, trimp9, trimn5, trimn6, trimn7, trimn8, trimn9} = 'x;
  endtask

  task automatic known_inputs();
    cmp = 1'b0;
    test_en = 1'b0;
    test_side = 1'b1;
    test_sel = 3'd4;
    {trimp5, trimp6, trimp7, trimp8, trimp9} = {5'd2, 5'd4, 5'd8, 5'd16, 6'd32};
    {trimn5, trimn6, trimn7, trimn8, trimn9} = {5'd2, 5'd4, 5'd8, 5'd17, 6'd33};
  endtask

  // A comparator stand-in: a pseudo-random decision shortly after each comparator clock
  logic [15:0] lfsr = 16'hACE1;

  always @(posedge cmp_clk) begin
    lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    #3 if (rst_n === 1'b1)
      cmp = lfsr[0];
  end

  // Outputs, checked just after every clock edge from the reset on
  int  checks = 0;
  bit  unknown [OUTPUTS];
  bit  checking = 1'b0;

  function automatic string output_name(input int n);
    case (n)
      0: return "tps";
      1: return "tps_lsb";
      2: return "cmp_clk";
      3: return "smp";
      4: return "smp_trimp";
      5: return "smp_trimn";
      6: return "up_p";
      7: return "dn_p";
      8: return "up_n";
      9: return "dn_n";
      10: return "code";
      11: return "code_valid";
      12: return "err";
      13: return "err_valid";
      14: return "err_flag";
      default: return "busy";
    endcase
  endfunction

  task automatic check_outputs();
    bit bad [OUTPUTS];
    bad[0] = $isunknown(tps);
    bad[1] = $isunknown(tps_lsb);
    bad[2] = $isunknown(cmp_clk);
    bad[3] = $isunknown(smp);
    bad[4] = $isunknown(smp_trimp);
    bad[5] = $isunknown(smp_trimn);
    bad[6] = $isunknown(up_p);
    bad[7] = $isunknown(dn_p);
    bad[8] = $isunknown(up_n);
    bad[9] = $isunknown(dn_n);
    bad[10] = $isunknown(code);
    bad[11] = $isunknown(code_valid);
    bad[12] = $isunknown(err);
    bad[13] = $isunknown(err_valid);
    bad[14] = $isunknown(err_flag);
    bad[15] = $isunknown(busy);
    checks++;
    for (int n = 0; n < OUTPUTS; n++)
      if (bad[n] && !unknown[n]) begin
        unknown[n] = 1'b1;
        $display("UNKNOWN %s at %0.1f ns", output_name(n), $realtime);
      end
  endtask

  always @(clk) begin
    #1;
    if (checking)
      check_outputs();
  end

  // Activity seen after each release
  int codes = 0;
  int words = 0;

  always @(posedge code_valid) codes++;
  always @(posedge err_valid) words++;

  task automatic release_reset();
    // Released between clock edges, with the inputs known from then on
    @(negedge clk);
    #20;
    known_inputs();
    rst_n = 1'b1;
  endtask

  // A reset 30 ns after a falling edge, inputs unknown until it is released three cycles later
  task automatic reset_unknown();
    #30;
    rst_n = 1'b0;
    unknown_inputs();
    repeat (3) @(negedge clk);
    release_reset();
    repeat (40) @(negedge clk);
  endtask

  initial begin
    int unknown_outputs;
    for (int n = 0; n < OUTPUTS; n++)
      unknown[n] = 1'b0;
    unknown_inputs();

    // Reset at time 0, checked before the first clock edge too
    #0 rst_n = 1'b0;
    #1 checking = 1'b1;
    check_outputs();
    repeat (4) @(negedge clk);
    release_reset();

    // Conversions, a test word and more conversions
    repeat (40) @(negedge clk);
    test_en = 1'b1;
    repeat (30) @(negedge clk);
    test_en = 1'b0;
    repeat (40) @(negedge clk);

    // A second reset in the middle of a conversion, inputs unknown again
    repeat (7) @(negedge clk);
    reset_unknown();

    // A third reset in the middle of a word, with busy high
    test_en = 1'b1;
    repeat (12) @(negedge clk);
    reset_unknown();

    unknown_outputs = 0;
    for (int n = 0; n < OUTPUTS; n++)
      unknown_outputs += unknown[n];
    if (codes < 4 || words < 1)
      $display("FAIL reset: only %0d codes and %0d words after the releases", codes, words);
    $display("logic_reset: checks %0d unknown_outputs %0d codes %0d words %0d", checks, unknown_outputs, codes,
             words);
    $finish;
  end

endmodule
