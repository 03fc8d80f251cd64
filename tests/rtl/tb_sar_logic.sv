`timescale 1ns/1ps

// Self-checking testbench of sar_logic on a behavioural array and comparator
module tb_sar_logic;

  localparam real PERIOD = 125.0;
  localparam int TERM = 10;
  localparam int HALF = 11;
  localparam int TRIM_BASE = 12;
  localparam int ELEMENTS = 38;
  localparam int WORD_CYCLES = 24;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       cmp = 1'b0;
  logic       test_en = 1'b0;
  logic       test_side = 1'b0;
  logic [2:0] test_sel = 3'd0;
  logic [5:0] trim_p [5:9];
  logic [5:0] trim_n [5:9];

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
    .trimp5(trim_p[5][4:0]), .trimp6(trim_p[6][4:0]), .trimp7(trim_p[7][4:0]), .trimp8(trim_p[8][4:0]),
    .trimp9(trim_p[9]),
    .trimn5(trim_n[5][4:0]), .trimn6(trim_n[6][4:0]), .trimn7(trim_n[7][4:0]), .trimn8(trim_n[8][4:0]),
    .trimn9(trim_n[9]),
    .tps, .tps_lsb, .cmp_clk, .smp, .smp_trimp, .smp_trimn, .up_p, .dn_p, .up_n, .dn_n,
    .code, .code_valid, .err, .err_valid, .err_flag, .busy
  );

  always #(PERIOD / 2) clk = ~clk;

  // Results
  int passed = 0;
  int failed = 0;
  int rule_errors = 0;

  task automatic check(input bit ok, input string what);
    if (ok) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Behavioural array, weights in u and plate voltages in units of VREF
  real weight_p [0:ELEMENTS-1];
  real weight_n [0:ELEMENTS-1];
  real start_p [0:ELEMENTS-1];
  real start_n [0:ELEMENTS-1];
  real error_p [5:9];
  real error_n [5:9];
  real offset = 0.0;
  real vin_p = 0.5;
  real vin_n = 0.5;

  function automatic int width(input int k);
    return k == 9 ? 6 : 5;
  endfunction

  function automatic int mid(input int k);
    return tester::mid(k);
  endfunction

  function automatic int top(input int k);
    return tester::top(k);
  endfunction

  function automatic int trim_element(input int k, input int j);
    return TRIM_BASE + 5*(k-5) + j;
  endfunction

  // MSB k sits its mid-code trim (8u, or 16u on MSB 9) below the sum beneath it, plus the chosen error
  // in LSB (2u)
  task automatic build_array();
    for (int i = 0; i < 5; i++) begin
      weight_p[i] = 2.0 ** i;
      weight_n[i] = 2.0 ** i;
    end
    for (int k = 5; k < 10; k++) begin
      weight_p[k] = 32.0 * 2.0 ** (k - 5) - 0.5 * mid(k) + 2.0 * error_p[k];
      weight_n[k] = 32.0 * 2.0 ** (k - 5) - 0.5 * mid(k) + 2.0 * error_n[k];
      for (int j = 0; j < width(k); j++) begin
        weight_p[trim_element(k, j)] = 0.5 * 2.0 ** j;
        weight_n[trim_element(k, j)] = 0.5 * 2.0 ** j;
      end
    end
    weight_p[TERM] = 1.0;
    weight_n[TERM] = 1.0;
    weight_p[HALF] = 0.5;
    weight_n[HALF] = 0.5;
  endtask

  function automatic logic sampling(input logic side, input int i);
    if (i <= TERM)
      return smp;
    if (i == HALF)
      return 1'b0;
    return side ? smp_trimn[i - TRIM_BASE] : smp_trimp[i - TRIM_BASE];
  endfunction

  function automatic real plate(input logic side, input int i);
    logic up, dn;
    up = side ? up_n[i] : up_p[i];
    dn = side ? dn_n[i] : dn_p[i];
    if (sampling(side, i))
      return side ? vin_n : vin_p;
    if (!up)
      return 1.0;
    return 0.0;
  endfunction

  function automatic real top_difference();
    real sum = 0.0;
    for (int i = 0; i < ELEMENTS; i++) begin
      sum += weight_p[i] * (plate(1'b0, i) - start_p[i]);
      sum -= weight_n[i] * (plate(1'b1, i) - start_n[i]);
    end
    return sum;
  endfunction

  // Top plates float from the falling edge of TPS
  always @(negedge tps) begin
    for (int i = 0; i < ELEMENTS; i++) begin
      start_p[i] = plate(1'b0, i);
      start_n[i] = plate(1'b1, i);
    end
  end

  // Comparator with offset, holding between clocks
  always @(posedge cmp_clk) begin
    logic decision;
    decision = top_difference() + offset > 0.0;
    #3 cmp = decision;
  end

  // Driver and sampling rules, checked mid-cycle
  always @(negedge clk) begin
    if (rst_n === 1'b1 && dut.drive_hold) begin
      if (!(&up_p && &up_n && !(|dn_p) && !(|dn_n))) begin
        rule_errors++;
        $display("FAIL at %0.1f ns: a driver is on while the drivers are held off", $realtime);
      end
    end else if (rst_n === 1'b1) begin
      for (int side = 0; side < 2; side++) begin
        for (int i = 0; i < ELEMENTS; i++) begin
          logic s, up, dn;
          s  = sampling(side[0], i);
          up = side ? up_n[i] : up_p[i];
          dn = side ? dn_n[i] : dn_p[i];
          if (s ? !(up && !dn) : ((up && !dn) || (!up && dn))) begin
            rule_errors++;
            if (rule_errors <= 5)
              $display("FAIL at %0.1f ns: driver rule on side %0d element %0d (smp %b up %b dn %b)",
                       $realtime, side, i, s, up, dn);
          end
        end
      end
      if (dut.in_word && (smp || smp_trimp != 0 || smp_trimn != 0 || code_valid)) begin
        rule_errors++;
        $display("FAIL at %0.1f ns: sampling or code_valid during a test word", $realtime);
      end
      if (!dut.in_word && !(up_p[HALF] && dn_p[HALF] && up_n[HALF] && dn_n[HALF])) begin
        rule_errors++;
        $display("FAIL at %0.1f ns: H not at ground outside test mode", $realtime);
      end
    end
  end

  // After a word drops SMP during tracking, every driver stays off for half a cycle
  int hold_errors = 0;
  int hold_events = 0;

  always @(negedge smp) begin
    #1;
    if (rst_n === 1'b1 && dut.in_word) begin
      hold_events++;
      if (!(&up_p && &up_n && !(|dn_p) && !(|dn_n))) begin
        hold_errors++;
        $display("FAIL at %0.1f ns: a driver takes its plate as SMP falls at a word's start", $realtime);
      end
    end
  end

  // The LSB nodes reset with the top plates, except in frame B, where only the top plates reset
  int lsb_reset_errors = 0;

  always @(clk) begin
    #1;
    if (rst_n === 1'b1) begin
      if (clk && dut.in_word && dut.cycle == 5'(dut.B_RESET)) begin
        if (!(tps === 1'b1 && tps_lsb === 1'b0))
          lsb_reset_errors++;
      end else if (tps_lsb !== tps) begin
        lsb_reset_errors++;
      end
      if (lsb_reset_errors == 1)
        $display("FAIL at %0.1f ns: tps_lsb %b against tps %b", $realtime, tps_lsb, tps);
    end
  end

  // Clock and TPS shapes
  real cmp_clk_rise = 0.0;
  real tps_rise = 0.0;
  int  shape_errors = 0;

  task automatic shape_error(input string what);
    if (rst_n !== 1'b1)
      return;
    shape_errors++;
    if (shape_errors <= 5)
      $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  always @(posedge cmp_clk) begin
    cmp_clk_rise = $realtime;
    if (clk !== 1'b0)
      shape_error("cmp_clk rises off the falling clock edge");
  end

  always @(negedge cmp_clk) begin
    if ($realtime - cmp_clk_rise != PERIOD / 2 || clk !== 1'b1)
      shape_error("cmp_clk pulse is not half a cycle");
  end

  always @(posedge tps) begin
    tps_rise = $realtime;
    if (clk !== 1'b1)
      shape_error("tps rises off the rising clock edge");
  end

  // The first conversion after a reset, a word or a trim change tracks for eight cycles
  bit  long_track = 1'b0;
  int  long_tracks = 0;

  always @(posedge rst_n) long_track = 1'b1;
  always @(posedge err_valid) long_track = 1'b1;

  // A trim change restarts tracking too
  int retracks = 0;

  always @(posedge clk)
    if (rst_n === 1'b1 && dut.retrack) begin
      retracks++;
      long_track = 1'b1;
    end

  // Words started and busy rises
  int words_started = 0;
  int busy_rises = 0;

  always @(posedge dut.in_word) words_started++;
  always @(posedge busy) busy_rises++;

  always @(negedge tps) begin
    real width;
    width = $realtime - tps_rise;
    if (long_track && !dut.in_word && rst_n === 1'b1) begin
      long_tracks++;
      if (width < 7.5 * PERIOD)
        shape_error($sformatf("first tracking after a reset, a word or a trim change lasts %0.1f ns", width));
    end
    long_track = 1'b0;
    if (clk !== 1'b0)
      shape_error("tps falls off the falling clock edge");
    if (dut.in_word && dut.cycle == 5'(dut.B_RESET) && width != PERIOD / 2)
      shape_error($sformatf("frame B reset lasts %0.1f ns", width));
    if (dut.in_word && dut.cycle == 5'(dut.WORD_RESET - 1) && width < (dut.WORD_RESET - 0.5) * PERIOD)
      shape_error($sformatf("frame A reset lasts %0.1f ns", width));
    if (!dut.in_word && width < 2.5 * PERIOD)
      shape_error($sformatf("tracking lasts %0.1f ns", width));
  end

  // Tester
  bit verbose = 1'b0;

  initial verbose = $test$plusargs("verbose");


  // Weight of MSB k with its trim at mid-code minus everything below it, with the present trims
  function automatic real mid_error(input logic side, input int k);
    real heavy, light;
    heavy = side ? weight_n[k] + weight_n[trim_element(k, width(k) - 1)]
                 : weight_p[k] + weight_p[trim_element(k, width(k) - 1)];
    light = 0.0;
    for (int i = 0; i < k; i++)
      light += side ? weight_n[i] : weight_p[i];
    light += side ? weight_n[TERM] : weight_p[TERM];
    for (int m = 5; m < k; m++)
      for (int j = 0; j < width(m); j++)
        if (side ? trim_n[m][j] : trim_p[m][j])
          light += side ? weight_n[trim_element(m, j)] : weight_p[trim_element(m, j)];
    return heavy - light;
  endfunction

  // Four-phase handshake: err_valid is read on the falling clock edges
  task automatic wait_word(output int value, output int residue_a, output bit flag);
    int cycles = 0;
    do begin
      @(negedge clk);
      cycles++;
    end while (!err_valid && cycles < 64);
    check(err_valid === 1'b1, "err_valid never came");
    check(busy === 1'b0, "busy high with err_valid");
    value = $signed(err);
    flag = err_flag;
    residue_a = dut.residue_a;
  endtask

  // err_valid falls on the third rising edge after test_en falls on a falling edge
  task automatic end_word();
    int cycles = 0;
    test_en = 1'b0;
    while (err_valid && cycles < 8) begin
      @(negedge clk);
      cycles++;
    end
    check(err_valid === 1'b0 && cycles == 3, $sformatf("err_valid fell %0d cycles after test_en", cycles));
  endtask

  task automatic check_word(input logic side, input int k, input int value, input int residue_a);
    real expected;
    int residue_b;
    string label;
    expected = 4.0 * mid_error(side, k);
    residue_b = residue_a + value;
    label = $sformatf("side %s MSB %0d err %0d, expected %0.2f", side ? "N" : "P", k, value, expected);
    if (verbose)
      $display("  %s, residue codes %0d and %0d", label, residue_a, residue_b);
    if (expected == $floor(expected) && $floor(expected / 2.0) == expected / 2.0)
      check(value == int'(expected), label);
    else
      check(value - expected <= 1.0 && expected - value <= 1.0, label);
    check(residue_a > 0 && residue_a < 127 && residue_b > 0 && residue_b < 127,
          $sformatf("%s residue codes %0d and %0d saturate", label, residue_a, residue_b));
  endtask

  task automatic run_word(input logic side, input int k, input int delay_cycles, output int value);
    int residue_a, rises;
    bit flag;
    @(negedge clk);
    test_side = side;
    test_sel = 3'(k - 5);
    repeat (delay_cycles + 1) @(negedge clk);
    test_en = 1'b1;
    rises = busy_rises;
    wait_word(value, residue_a, flag);
    end_word();
    check_word(side, k, value, residue_a);
    check(!flag && busy_rises == rises + 1,
          $sformatf("side %s MSB %0d: err_flag %b and %0d busy rises", side ? "N" : "P", k, flag,
                    busy_rises - rises));
  endtask

  task automatic calibrate(input bit exact);
    int value, trim;
    real residual, error;
    for (int side = 0; side < 2; side++) begin
      for (int k = 5; k < 10; k++) begin
        run_word(side[0], k, 0, value);
        trim = tester::trim_code(k, value, 1);
        if (side) trim_n[k] = 6'(trim);
        else      trim_p[k] = 6'(trim);
        residual = mid_error(side[0], k) - 0.5 * (mid(k) - trim);
        error = side ? error_n[k] : error_p[k];
        if (exact)
          check(trim == mid(k) - int'(4.0 * error) && residual == 0.0,
                $sformatf("side %0d MSB %0d trim %0d for an error of %0.2f LSB", side, k, trim, error));
        else
          check(residual <= 0.5 && residual >= -0.5,
                $sformatf("side %0d MSB %0d trim %0d leaves %0.3f u", side, k, trim, residual));
      end
    end
  endtask

  // Conversions
  task automatic wait_sampling();
    do
      @(negedge tps);
    while (smp !== 1'b1);
  endtask

  task automatic convert(input real difference, output int value);
    int strobes = 0;
    int cycles = 0;
    vin_p = 0.5 + difference / 2.0;
    vin_n = 0.5 - difference / 2.0;
    while (strobes < 2 && cycles < 40) begin
      @(negedge clk);
      cycles++;
      if (code_valid)
        strobes++;
    end
    check(strobes == 2, "code_valid missing");
    value = code;
  endtask

  real inputs [0:6] = '{-0.9512, -0.5003, -0.1234, 0.0421, 0.2718, 0.6180, 0.9876};

  task automatic check_conversions(input bit exact);
    int value, ideal;
    real position;
    for (int n = 0; n < 7; n++) begin
      convert(inputs[n], value);
      position = (1023.0 + 1024.0 * inputs[n] - offset) / 2.0;
      ideal = int'($floor(position));
      if (exact)
        check(value == ideal, $sformatf("code %0d at %0.4f VREF, ideal %0d", value, inputs[n], ideal));
      else
        check(value - ideal <= 1 && ideal - value <= 1,
              $sformatf("code %0d at %0.4f VREF, ideal %0d", value, inputs[n], ideal));
    end
  endtask

  task automatic start_case(input string name, input real comparator_offset);
    $display("case %s, offset %0.1f u", name, comparator_offset);
    offset = comparator_offset;
    build_array();
    for (int k = 5; k < 10; k++) begin
      trim_p[k] = 6'(mid(k));
      trim_n[k] = 6'(mid(k));
    end
    vin_p = 0.5;
    vin_n = 0.5;
    repeat (20) @(negedge clk);
  endtask

  // Cases
  initial begin
    int value, first, drops, starts, rises, residue, trim, ideal;
    bit flag;
    logic [229:0] outputs;

    for (int k = 5; k < 10; k++) begin
      trim_p[k] = 6'(mid(k));
      trim_n[k] = 6'(mid(k));
      error_p[k] = 0.0;
      error_n[k] = 0.0;
    end
    build_array();

    // Reset
    rst_n = 1'b1;
    #10 rst_n = 1'b0;
    #1;
    outputs = {tps, tps_lsb, cmp_clk, smp, smp_trimp, smp_trimn, up_p, dn_p, up_n, dn_n, code, code_valid, err,
               err_valid, err_flag, busy};
    check(!$isunknown(outputs), "unknown output after reset");
    repeat (3) @(negedge clk);
    rst_n = 1'b1;

    // Array bias alone gives trims 2, 4, 8, 16 and 31
    error_p[5] = 3.5;  error_p[6] = 3.0;  error_p[7] = 2.0;  error_p[8] = 0.0;  error_p[9] = 0.25;
    for (int k = 5; k < 10; k++)
      error_n[k] = error_p[k];
    start_case("bias", 0.0);
    calibrate(1'b1);
    check(trim_p[5] == 2 && trim_p[6] == 4 && trim_p[7] == 8 && trim_p[8] == 16 && trim_p[9] == 31,
          "bias trims on P");
    check_conversions(1'b1);

    // Known answer, +1 and -1 LSB give err of +8 and -8
    error_p[5] = 1.0;  error_p[6] = -1.0; error_p[7] = 1.0;  error_p[8] = -1.0; error_p[9] = 1.0;
    error_n[5] = -1.0; error_n[6] = 1.0;  error_n[7] = -1.0; error_n[8] = 1.0;  error_n[9] = -1.0;
    start_case("known", 0.0);
    calibrate(1'b1);
    check(trim_p[5] == 12 && trim_n[5] == 20 && trim_p[9] == 28 && trim_n[9] == 36, "known-answer trims");
    check_conversions(1'b1);

    // A rising edge during a word starts nothing, and the fall before it flags the word
    @(negedge clk);
    test_side = 1'b0;
    test_sel = 3'd0;
    @(negedge clk);
    test_en = 1'b1;
    starts = words_started;
    repeat (8) @(negedge clk);
    test_en = 1'b0;
    repeat (3) @(negedge clk);
    test_en = 1'b1;
    wait_word(first, value, flag);
    check(first == 8 && flag,
          $sformatf("a word with test_en low in it gives %0d with err_flag %b, expected 8 flagged", first, flag));

    // err_valid stays high while test_en does, and err holds
    drops = 0;
    repeat (3 * WORD_CYCLES) begin
      @(negedge clk);
      if (err_valid !== 1'b1 || $signed(err) != first || err_flag !== 1'b1 || busy !== 1'b0)
        drops++;
    end
    check(drops == 0 && words_started == starts + 1,
          $sformatf("test_en held high: %0d cycles without err_valid, err or err_flag held, %0d words started",
                    drops, words_started - starts));
    end_word();
    repeat (WORD_CYCLES) @(negedge clk);
    check(words_started == starts + 1 && $signed(err) == first,
          $sformatf("%0d words started by two rising edges, one within the word", words_started - starts));

    // Selects that name no MSB run no word and return -128 flagged
    for (int sel = 5; sel < 8; sel++) begin
      @(negedge clk);
      test_sel = 3'(sel);
      @(negedge clk);
      test_en = 1'b1;
      starts = words_started;
      rises = busy_rises;
      wait_word(value, residue, flag);
      end_word();
      check(value == -128 && flag && words_started == starts && busy_rises == rises,
            $sformatf("select %0d gives %0d with err_flag %b, %0d words and %0d busy rises", sel, value, flag,
                      words_started - starts, busy_rises - rises));
    end

    // test_en held high through a reset starts no word until it has been low
    @(negedge clk);
    rst_n = 1'b0;
    test_en = 1'b1;
    test_sel = 3'd2;
    #1;
    check(err_valid === 1'b0 && busy === 1'b0 && err === 8'd0 && err_flag === 1'b0,
          "err_valid, busy, err or err_flag not cleared by a reset");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    starts = words_started;
    repeat (40) @(negedge clk);
    check(words_started == starts && err_valid === 1'b0,
          $sformatf("test_en held high through a reset started %0d words", words_started - starts));
    test_en = 1'b0;
    run_word(1'b1, 6, 0, value);
    check(value == 8, $sformatf("the first word after a reset gives %0d, expected 8", value));

    // A trim pin moved during a conversion and restored before the next tracking edge changes nothing
    vin_p = 0.5 + inputs[4] / 2.0;
    vin_n = 0.5 - inputs[4] / 2.0;
    wait_sampling();
    @(negedge clk);
    trim = trim_p[9];
    trim_p[9] = 6'd0;
    starts = retracks;
    @(posedge code_valid);
    @(negedge clk);
    value = code;
    trim_p[9] = trim;
    ideal = int'($floor((1023.0 + 1024.0 * inputs[4]) / 2.0));
    check(value == ideal && retracks == starts,
          $sformatf("trimp9 moved during a conversion: code %0d, expected %0d, and %0d retracks", value, ideal,
                    retracks - starts));

    // Kept, it restarts tracking once and the conversions after it use it
    wait_sampling();
    @(negedge clk);
    trim_p[9] = 6'd0;
    starts = retracks;
    convert(inputs[4], value);
    check(retracks == starts + 1 && value != ideal,
          $sformatf("trimp9 moved and kept: %0d retracks and code %0d, expected 1 and not %0d", retracks - starts,
                    value, ideal));
    trim_p[9] = trim;

    // Words started at every phase of a conversion
    for (int delay = 0; delay < 16; delay++) begin
      run_word(1'b1, 7, delay, value);
      check(value == -8, $sformatf("word started %0d cycles late gives %0d", delay, value));
    end
    check_conversions(1'b1);

    // Offset of +5u (3 sigma)
    error_p[5] = 2.5;  error_p[6] = -1.75; error_p[7] = 0.25; error_p[8] = 3.0;  error_p[9] = -2.0;
    error_n[5] = -3.0; error_n[6] = 1.5;   error_n[7] = -0.5; error_n[8] = 0.75; error_n[9] = 1.0;
    start_case("offset +5u", 5.0);
    calibrate(1'b1);
    check_conversions(1'b1);

    // Offset of -5u, errors at the ends of the trim ranges
    error_p[5] = -3.75; error_p[6] = 3.75; error_p[7] = -0.75; error_p[8] = 1.25; error_p[9] = -7.75;
    error_n[5] = 2.0;   error_n[6] = -2.25; error_n[7] = 3.5;  error_n[8] = -1.0; error_n[9] = 8.0;
    start_case("offset -5u", -5.0);
    calibrate(1'b1);
    check_conversions(1'b1);

    // Errors off the 0.25 LSB grid
    error_p[5] = 1.13;  error_p[6] = -2.71; error_p[7] = 0.37;  error_p[8] = 2.29; error_p[9] = -0.61;
    error_n[5] = -0.93; error_n[6] = 1.87;  error_n[7] = -3.14; error_n[8] = 0.55; error_n[9] = 2.02;
    start_case("off grid", 3.3);
    calibrate(1'b0);
    check_conversions(1'b0);

    check(rule_errors == 0, $sformatf("%0d driver or sampling rule violations", rule_errors));
    check(shape_errors == 0, $sformatf("%0d cmp_clk or tps shape errors", shape_errors));
    check(long_tracks > 10, $sformatf("only %0d long trackings after resets, words and trim changes were seen",
                                      long_tracks));
    check(lsb_reset_errors == 0, $sformatf("%0d cycles with tps_lsb out of step", lsb_reset_errors));
    check(hold_events > 0 && hold_errors == 0,
          $sformatf("%0d of %0d word starts during tracking drove a plate at once", hold_errors, hold_events));

    $display("tb_sar_logic: %0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #5ms;
    $display("FAIL: timeout");
    $display("tb_sar_logic: %0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
