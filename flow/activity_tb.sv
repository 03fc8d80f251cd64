`timescale 1ns/1ps

// Routed sar_logic converting a full-scale sine near Nyquist, dumped for the flow's power estimate
module activity_tb;

  localparam real PERIOD = 125.0;
  localparam int SLOT = 16;
  localparam int CONVERSIONS = 64;
  // 31 periods in 64 conversions, so every code of the record is a new phase
  localparam real SINE_CYCLES = 31.0;
  localparam real AMPLITUDE = 0.94 * 512.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       cmp = 1'b0;
  logic       test_en = 1'b0;
  logic       test_side = 1'b0;
  logic [2:0] test_sel = 3'd0;

  logic        tps, tps_lsb, cmp_clk, smp;
  logic [25:0] smp_trimp, smp_trimn;
  logic [37:0] up_p, dn_p, up_n, dn_n;
  logic [9:0]  code;
  logic        code_valid;
  logic [7:0]  err;
  logic        err_valid;
  logic        err_flag;
  logic        busy;

  // Trims that the test mode writes at tt without mismatch
  sar_logic dut (
    .clk, .rst_n, .cmp, .test_en, .test_side, .test_sel,
    .trimp5(5'd2), .trimp6(5'd4), .trimp7(5'd8), .trimp8(5'd16), .trimp9(6'd32),
    .trimn5(5'd2), .trimn6(5'd4), .trimn7(5'd8), .trimn8(5'd17), .trimn9(6'd33),
    .tps, .tps_lsb, .cmp_clk, .smp, .smp_trimp, .smp_trimn, .up_p, .dn_p, .up_n, .dn_n,
    .code, .code_valid, .err, .err_valid, .err_flag, .busy
  );

  always #(PERIOD / 2) clk = ~clk;

  // Input, taken as a code at each sampling instant, and the code that it should give
  int  samples = 0;
  real input_code = 511.5;
  int  expected [$];

  always @(negedge tps) begin
    if (rst_n) begin
      input_code = 511.5 + AMPLITUDE * $sin(2.0 * 3.14159265358979 * SINE_CYCLES * samples / CONVERSIONS);
      expected.push_back($floor(input_code));
      samples++;
    end
  end

  // Ideal comparator: high while the P side's trial code, read from the PMOS gates, lies above the input
  always @(posedge cmp_clk) begin
    int trial;
    trial = 0;
    for (int i = 0; i < 10; i++)
      if (!up_p[i])
        trial += 1 << i;
    #3 cmp = trial > input_code;
  end

  // Codes against the inputs
  int codes = 0;
  int wrong = 0;

  always @(negedge clk) begin
    if (rst_n && code_valid) begin
      if (expected.size() == 0 || code !== 10'(expected[0]))
        wrong++;
      if (expected.size() > 0)
        void'(expected.pop_front());
      codes++;
    end
  end

  // Test words in the record: busy or err_valid at any rising edge
  bit recording = 1'b0;
  int word_cycles = 0;

  always @(posedge clk) begin
    if (recording && (busy !== 1'b0 || err_valid !== 1'b0))
      word_cycles++;
  end

  // The reset is released on a falling edge and leaves the synchroniser two rising edges later. The record
  // starts on the first slot boundary after the first code and holds whole conversions.
  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    @(posedge code_valid);
    repeat (3) @(posedge clk);
    $dumpfile("activity.vcd");
    $dumpvars(0, activity_tb.dut);
    samples = 0;
    codes = 0;
    recording = 1'b1;
    repeat (CONVERSIONS * SLOT) @(posedge clk);
    recording = 1'b0;
    $dumpflush;
    $display("activity: conversions=%0d codes=%0d wrong=%0d word_cycles=%0d", CONVERSIONS, codes, wrong,
             word_cycles);
    $finish;
  end

endmodule
