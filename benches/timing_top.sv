`timescale 1ns/1ps

// Interface timing bench: sar_logic on the real-number model, driven by a tester that keeps the four-phase
// handshake on err_valid. It dumps the interface pins to a VCD for scripts/timing_diagram.py.
module timing_top;

  localparam real PERIOD = 125.0;
  localparam real TESTER_DELAY = 10.0;
  localparam int WAIT_CYCLES = 100;
  localparam real INPUT_CM = 0.6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       test_en = 1'b0;
  logic       test_side = 1'b0;
  logic [2:0] test_sel = 3'd0;
  logic [5:0] trim_p [5:9];
  logic [5:0] trim_n [5:9];

  logic        cmp;
  logic        tps, tps_lsb, cmp_clk, smp;
  logic [25:0] smp_trimp, smp_trimn;
  logic [37:0] up_p, dn_p, up_n, dn_n;
  logic [9:0]  code;
  logic        code_valid;
  logic [7:0]  err;
  logic        err_valid;
  logic        err_flag;
  logic        busy;

  real         vin_p = INPUT_CM;
  real         vin_n = INPUT_CM;
  logic [63:0] vinp_bits;
  logic [63:0] vinn_bits;

  assign vinp_bits = $realtobits(vin_p);
  assign vinn_bits = $realtobits(vin_n);

  sar_logic dut (
    .clk, .rst_n, .cmp, .test_en, .test_side, .test_sel,
    .trimp5(trim_p[5][4:0]), .trimp6(trim_p[6][4:0]), .trimp7(trim_p[7][4:0]), .trimp8(trim_p[8][4:0]),
    .trimp9(trim_p[9]),
    .trimn5(trim_n[5][4:0]), .trimn6(trim_n[6][4:0]), .trimn7(trim_n[7][4:0]), .trimn8(trim_n[8][4:0]),
    .trimn9(trim_n[9]),
    .tps, .tps_lsb, .cmp_clk, .smp, .smp_trimp, .smp_trimn, .up_p, .dn_p, .up_n, .dn_n,
    .code, .code_valid, .err, .err_valid, .err_flag, .busy
  );

  ciel_probe_model model (
    .tps, .tps_lsb, .smp, .cmp_clk, .smp_trimp, .smp_trimn, .up_p, .dn_p, .up_n, .dn_n,
    .vinp_bits, .vinn_bits, .cmp
  );

  always #(PERIOD / 2) clk = ~clk;

  // Every trim pin in one vector for the waveform, P side first
  logic [51:0] trims;

  assign trims = {trim_p[9], trim_p[8][4:0], trim_p[7][4:0], trim_p[6][4:0], trim_p[5][4:0],
                  trim_n[9], trim_n[8][4:0], trim_n[7][4:0], trim_n[6][4:0], trim_n[5][4:0]};

  // The input steps by about one LSB after each code, so that the codes differ from one to the next
  int codes_seen = 0;

  always @(posedge code_valid) begin
    codes_seen++;
    #(PERIOD / 2 + TESTER_DELAY);
    vin_p = INPUT_CM + 0.001 + 0.00125 * (codes_seen % 4);
    vin_n = INPUT_CM - 0.001 - 0.00125 * (codes_seen % 4);
  end

  // Results
  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL timing_top: %s", what);
    end
  endtask

  // busy and err_valid are watched on every edge, since a refused select must never raise busy
  int busy_rises = 0;
  int valid_rises = 0;

  always @(posedge busy) busy_rises++;
  always @(posedge err_valid) valid_rises++;

  // Tester. It looks at the outputs on each falling edge and moves its pins TESTER_DELAY later, inside the
  // 40 ns after a falling edge that the flow allows.
  task automatic tester_edge();
    @(negedge clk);
    #(TESTER_DELAY);
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) tester_edge();
  endtask

  task automatic wait_valid(input logic level, input string what);
    int cycles;
    cycles = 0;
    do begin
      @(negedge clk);
      cycles++;
    end while (err_valid !== level && cycles < WAIT_CYCLES);
    check(err_valid === level, $sformatf("err_valid never went %b %s", level, what));
    #(TESTER_DELAY);
  endtask

  task automatic wait_codes(input int count);
    int cycles;
    for (int n = 0; n < count; n++) begin
      cycles = 0;
      do begin
        @(negedge clk);
        cycles++;
      end while (code_valid !== 1'b1 && cycles < WAIT_CYCLES);
      check(code_valid === 1'b1, "no code_valid");
    end
    #(TESTER_DELAY);
  endtask

  // One word by the handshake: raise test_en with err_valid low, wait for err_valid, read err and
  // err_flag, lower test_en, wait for err_valid low. With write_trim, the tester writes the trim of the
  // tested MSB from sum_before and this word as test_en falls.
  task automatic run_word(input int side, input int sel, output int value, output bit flag,
                          input bit write_trim = 1'b0, input int sum_before = 0);
    string name;
    int msb, trim;
    msb = 5 + sel;
    if (sel <= 4)
      name = $sformatf("%s MSB %0d", side ? "N" : "P", msb);
    else
      name = $sformatf("%s select %0d", side ? "N" : "P", sel);
    check(err_valid === 1'b0, $sformatf("err_valid high before the word on %s", name));
    test_en = 1'b1;
    wait_valid(1'b1, $sformatf("after the word on %s", name));
    value = $signed(err);
    flag = err_flag;
    test_en = 1'b0;
    if (write_trim) begin
      trim = tester::trim_code(msb, sum_before + value, tester::WORDS);
      check(trim != (side ? trim_n[msb] : trim_p[msb]), $sformatf("the trim of %s stays at %0d", name, trim));
      if (side)
        trim_n[msb] = 6'(trim);
      else
        trim_p[msb] = 6'(trim);
      $display("timing_top: trim %s written %0d", name, trim);
    end
    wait_valid(1'b0, $sformatf("after test_en fell on %s", name));
    $display("timing_top: word %s err %0d err_flag %0d", name, value, flag);
  endtask

  task automatic select(input int side, input int sel);
    test_side = side[0];
    test_sel = 3'(sel);
  endtask

  // Run
  initial begin
    string vcd;
    int value, sum, trim, words_before, busy_before;
    bit flag;

    if (!$value$plusargs("vcd=%s", vcd))
      $fatal(1, "timing_top: no +vcd=FILE");
    $dumpfile(vcd);
    $dumpvars(0, clk, rst_n, test_en, test_side, test_sel, trims, busy, err_valid, err_flag, err, tps, smp,
              cmp_clk, code_valid, code);

    // Reset with every trim at mid-code, as the production tester starts
    for (int k = 5; k < 10; k++) begin
      trim_p[k] = 6'(tester::mid(k));
      trim_n[k] = 6'(tester::mid(k));
    end
    #1;
    vin_p = INPUT_CM + 0.001;
    vin_n = INPUT_CM - 0.001;
    wait_cycles(4);
    rst_n = 1'b1;
    wait_codes(3);

    // Four words on P MSB 5, back to back, and the trim written as test_en falls after the last
    wait_cycles(2);
    select(0, 0);
    wait_cycles(2);
    sum = 0;
    for (int n = 0; n < tester::WORDS; n++) begin
      run_word(0, 0, value, flag, n == tester::WORDS - 1, sum);
      check(!flag, "a word on P MSB 5 is flagged");
      sum += value;
    end
    wait_codes(2);

    // One word on P MSB 6 with no trim change after it
    select(0, 1);
    wait_cycles(2);
    run_word(0, 1, value, flag);
    check(!flag, "the word on P MSB 6 is flagged");
    wait_codes(2);

    // A trim written in the middle of a conversion
    wait_cycles(6);
    trim = tester::trim_code(6, tester::WORDS * value, tester::WORDS);
    check(trim != trim_p[6], $sformatf("the trim of P MSB 6 stays at %0d", trim));
    trim_p[6] = 6'(trim);
    $display("timing_top: trim P MSB 6 written %0d in a conversion", trim);
    wait_codes(3);

    // A select that names no MSB: refused at once, err_flag with err = -128
    select(0, 5);
    busy_before = busy_rises;
    wait_cycles(2);
    run_word(0, 5, value, flag);
    check(flag && value == -128, $sformatf("a refused select reads err %0d err_flag %0d", value, flag));
    check(busy_rises == busy_before, "busy rose for a refused select");
    select(0, 2);
    wait_codes(2);

    // A reset in the middle of a word, with test_en held high through it
    wait_cycles(2);
    words_before = valid_rises;
    test_en = 1'b1;
    wait_cycles(12);
    check(busy === 1'b1, "no word runs when the reset comes");
    rst_n = 1'b0;
    wait_cycles(3);
    check(err_valid === 1'b0 && err === 8'd0 && err_flag === 1'b0 && busy === 1'b0,
          $sformatf("in reset err_valid %b err %0d err_flag %b busy %b", err_valid, err, err_flag, busy));
    busy_before = busy_rises;
    rst_n = 1'b1;
    wait_codes(2);
    check(valid_rises == words_before, "a word cut by a reset, or test_en held through it, raised err_valid");
    check(busy_rises == busy_before && err === 8'd0, "test_en held high through a reset started a word");
    test_en = 1'b0;
    wait_cycles(4);
    run_word(0, 2, value, flag);
    check(!flag, "the word on P MSB 7 after the reset is flagged");
    wait_codes(2);

    $display("timing_top: checks %0d failures %0d end %0.1f ns", checks, failures, $realtime);
    $finish;
  end

  // Safety net in simulated time
  initial begin
    #2ms;
    $display("FAIL timing_top: simulation ran out of time");
    $display("timing_top: checks %0d failures %0d end %0.1f ns", checks, failures + 1, $realtime);
    $finish;
  end

endmodule
