`timescale 1ns/1ps

// Self-checking testbench of sar_logic driving the real-number model. The expected codes and words come
// from the same parameter file that the model reads, through a reference conversion and residue search.
module logic_top;

  localparam real PERIOD = 125.0;
  localparam int ELEMENTS = 38;
  localparam int TERM = 10;
  localparam int HALF = 11;
  localparam int TRIM_BASE = 12;
  localparam real INPUT_CM = 0.6;
  localparam int WAIT_CYCLES = 80;

  logic       clk = 1'b0;
  logic       rst_n;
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

  real         vin_p = 0.0;
  real         vin_n = 0.0;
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
    .code, .code_valid, .err, .err_valid
  );

  ciel_probe_model model (
    .tps, .tps_lsb, .smp, .cmp_clk, .smp_trimp, .smp_trimn, .up_p, .dn_p, .up_n, .dn_n,
    .vinp_bits, .vinn_bits, .cmp
  );

  always #(PERIOD / 2) clk = ~clk;

  // Results. Each failed check prints one FAIL line. The monitors print their first few DETAIL lines and
  // count as one check each at the end of the case.
  string label = "logic";
  int    checks = 0;
  int    failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", label, what);
    end
  endtask

  // Parameters, read from the model's own file
  real vref = 0.0;
  real offset = 0.0;
  real h [0:1][0:ELEMENTS-1];
  real noise = 0.0;
  real ktc = 0.0;
  real memory = 0.0;
  real vcmt_dev = 0.0;

  task automatic read_params();
    string file_name, line, key;
    int fd, count, index;
    real first, second;

    if (!$value$plusargs("model_params=%s", file_name))
      $fatal(1, "logic_top: no +model_params=FILE");
    fd = $fopen(file_name, "r");
    if (fd == 0)
      $fatal(1, "logic_top: cannot open %s", file_name);
    while ($fgets(line, fd)) begin
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      key = "";
      count = $sscanf(line, "%s %f %f", key, first, second);
      if (count <= 0 || key == "")
        continue;
      if (key == "hp" || key == "hn") begin
        index = int'(first);
        h[key == "hp" ? 0 : 1][index] = second;
      end else if (key == "vref") vref = first;
      else if (key == "offset") offset = first;
      else if (key == "noise") noise = first;
      else if (key == "ktc") ktc = first;
      else if (key == "memory") memory = first;
      else if (key == "vcmt_dev") vcmt_dev = first;
    end
    $fclose(fd);
  endtask

  // Unit transfer (one LSB-node unit) of each side, and the offset in LSB of the converter
  function automatic real unit_of(input int side);
    return h[side][0];
  endfunction

  function automatic real offset_lsb();
    return offset / (vref * (unit_of(0) + unit_of(1)));
  endfunction

  // Elements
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
    return TRIM_BASE + 5 * (k - 5) + j;
  endfunction

  function automatic bit trim_bit(input int side, input int k, input int j);
    return side == 0 ? trim_p[k][j] : trim_n[k][j];
  endfunction

  // A difference at the comparator this close to zero is a tie, whose decision the case cannot predict
  function automatic real tie_margin();
    return 1e-4 * vref * unit_of(0);
  endfunction

  // Reference conversion. A top plate moves from the sampling instant by its plates' steps, with the code
  // bits at VREF on P and inverted on N, every enabled trim following its MSB and the termination at ground.
  function automatic real conversion_change(input int side, input int value, input real vin);
    real sum, level;
    sum = -h[side][TERM] * vin;
    for (int i = 0; i < 10; i++) begin
      level = ((value >> i) & 1) == (side == 0 ? 1 : 0) ? vref : 0.0;
      sum += h[side][i] * (level - vin);
      if (i >= 5)
        for (int j = 0; j < width(i); j++)
          if (trim_bit(side, i, j))
            sum += h[side][trim_element(i, j)] * (level - vin);
    end
    return sum;
  endfunction

  task automatic reference_code(input real p, input real n, output int value, output bit tie);
    int trial;
    real difference;
    value = 0;
    tie = 1'b0;
    for (int b = 9; b >= 0; b--) begin
      trial = value | (1 << b);
      difference = conversion_change(0, trial, p) - conversion_change(1, trial, n) + offset;
      if (difference < tie_margin() && difference > -tie_margin())
        tie = 1'b1;
      if (!(difference > 0.0))
        value = trial;
    end
  endtask

  // The array is binary when every bit, with its enabled trims, is 2^i units and the termination one unit
  function automatic bit binary_array();
    real weight;
    bit binary;
    binary = 1'b1;
    for (int side = 0; side < 2; side++) begin
      weight = h[side][TERM] - unit_of(side);
      if (weight > 1e-9 * unit_of(side) || weight < -1e-9 * unit_of(side))
        binary = 1'b0;
      for (int i = 0; i < 10; i++) begin
        weight = h[side][i];
        if (i >= 5)
          for (int j = 0; j < width(i); j++)
            if (trim_bit(side, i, j))
              weight += h[side][trim_element(i, j)];
        weight -= (2.0 ** i) * unit_of(side);
        if (weight > 1e-9 * unit_of(side) || weight < -1e-9 * unit_of(side))
          binary = 1'b0;
      end
    end
    return binary;
  endfunction

  // Weight of MSB k with its top trim bit (mid-code) against every lower element with the present trims
  function automatic real msb_heavy(input int side, input int k);
    return h[side][k] + h[side][trim_element(k, width(k) - 1)];
  endfunction

  function automatic real lower_sum(input int side, input int k);
    real sum;
    sum = h[side][TERM];
    for (int i = 0; i < k; i++)
      sum += h[side][i];
    for (int m = 5; m < k; m++)
      for (int j = 0; j < width(m); j++)
        if (trim_bit(side, m, j))
          sum += h[side][trim_element(m, j)];
    return sum;
  endfunction

  // Reference word. The converting side starts at 64 (32 units of its own trims) and searches seven bits
  // against the swap of the tested side, once each way.
  function automatic real residue_weight(input int side, input int value);
    real sum;
    sum = 0.0;
    if (value & 64)
      sum += h[side][trim_element(9, 5)] + h[side][trim_element(9, 4)] + h[side][trim_element(8, 4)];
    for (int b = 1; b < 6; b++)
      if ((value >> b) & 1)
        sum += h[side][b - 1];
    if (value & 1)
      sum += h[side][HALF];
    return sum;
  endfunction

  task automatic reference_word(input int side, input int k, output int word, output real error_units,
                                output bit tie, output bit saturated);
    int converting, value, trial;
    int residue [0:1];
    real swing, converted, difference;
    bit keep;
    converting = 1 - side;
    swing = msb_heavy(side, k) - lower_sum(side, k);
    error_units = swing / unit_of(converting);
    tie = 1'b0;
    for (int frame = 0; frame < 2; frame++) begin
      value = 0;
      for (int b = 6; b >= 0; b--) begin
        trial = value | (1 << b);
        converted = vref * (residue_weight(converting, trial) - residue_weight(converting, 64));
        difference = side == 0 ? vref * (frame == 0 ? -swing : swing) - converted + offset
                               : converted - vref * (frame == 0 ? -swing : swing) + offset;
        if (difference < tie_margin() && difference > -tie_margin())
          tie = 1'b1;
        keep = side == 0 ? difference > 0.0 : !(difference > 0.0);
        if (keep)
          value = trial;
      end
      residue[frame] = value;
    end
    saturated = residue[0] == 0 || residue[0] == 127 || residue[1] == 0 || residue[1] == 127;
    word = residue[1] - residue[0];
  endtask

  // Input position p in code units (code = floor(p) for an ideal quantiser without offset)
  task automatic set_position(input real p);
    real difference;
    difference = vref * (2.0 * p - 1023.0) / 1024.0;
    vin_p = INPUT_CM + difference / 2.0;
    vin_n = INPUT_CM - difference / 2.0;
  endtask

  function automatic int ideal_code(input real vp, input real vn);
    real position;
    position = (1023.0 + 1024.0 * (vp - vn) / vref) / 2.0 - offset_lsb();
    if (position < 0.0)
      return 0;
    if (position >= 1023.0)
      return 1023;
    return int'($floor(position));
  endfunction

  // Monitors

  int  driver_errors = 0;
  int  codes_seen = 0;
  int  words_seen = 0;
  int  abandoned = 0;
  bit  pending = 1'b0;
  int  pending_code;
  real pending_time;
  real pending_p;
  int  frames = 0;
  real frame_time = 0.0;
  real restart_from = -1.0;
  real last_err_time = -1e9;
  int  last_err = 0;
  real reset_release = -1.0;
  real strobe_rise [0:1];

  int  request_side [$];
  int  request_sel [$];
  real request_time [$];

  // Expected code of the sample just taken, from the reference conversion and, on a binary array, from
  // the ideal quantiser too
  task automatic take_sample();
    bit tie;
    int expected, ideal;
    reference_code(vin_p, vin_n, expected, tie);
    if (tie)
      check(1'b0, $sformatf("case input %0.6f V sits on a decision tie", vin_p - vin_n));
    if (binary_array()) begin
      ideal = ideal_code(vin_p, vin_n);
      check(ideal == expected, $sformatf("bench: reference code %0d against ideal %0d at %0.6f V", expected,
                                         ideal, vin_p - vin_n));
    end
    if (pending)
      check(1'b0, $sformatf("the conversion sampled at %0.1f ns gave no code", pending_time));
    pending = 1'b1;
    pending_code = expected;
    pending_time = $realtime;
    pending_p = vin_p - vin_n;
  endtask

  always @(negedge tps) begin
    if (rst_n === 1'b1) begin
      if (smp === 1'b1) begin
        if (restart_from >= 0.0)
          check($realtime - restart_from == 8.0 * PERIOD,
                $sformatf("conversions restart %0.1f ns after err_valid, expected %0.1f", $realtime - restart_from,
                          8.0 * PERIOD));
        if (reset_release >= 0.0)
          check($realtime - reset_release == 7.0 * PERIOD,
                $sformatf("first sample %0.1f ns after the reset, expected %0.1f", $realtime - reset_release,
                          7.0 * PERIOD));
        take_sample();
      end else begin
        // The first frame of a word abandons any conversion in flight
        if (frames == 0 && pending) begin
          pending = 1'b0;
          abandoned++;
        end
        frames++;
        frame_time = $realtime;
        check(frames <= 2, $sformatf("test frame %0d of one word", frames));
      end
      restart_from = -1.0;
      reset_release = -1.0;
    end
  end

  task automatic take_code();
    check(pending, $sformatf("code_valid with no conversion sampled (code %0d)", code));
    check(frames == 0, "code_valid during a test word");
    if (pending) begin
      check($realtime - pending_time == 11.0 * PERIOD,
            $sformatf("code_valid %0.1f ns after the sampling instant", $realtime - pending_time));
      check(code == pending_code, $sformatf("code %0d at %0.6f V, expected %0d", code, pending_p, pending_code));
    end
    pending = 1'b0;
    codes_seen++;
  endtask

  task automatic take_word();
    int side, k, expected, value;
    bit tie, saturated;
    real error_units, due;
    value = $signed(err);
    check(frames == 2, $sformatf("err_valid after %0d test frames", frames));
    check(!pending, "err_valid with a conversion in flight");
    check($realtime - frame_time == 8.0 * PERIOD,
          $sformatf("err_valid %0.1f ns after frame B's sampling instant", $realtime - frame_time));
    if (request_side.size() == 0) begin
      check(1'b0, $sformatf("err_valid (err %0d) with no word requested", value));
    end else begin
      side = request_side.pop_front();
      k = 5 + request_sel.pop_front();
      due = request_time.pop_front() + 26.0 * PERIOD;
      if (last_err_time + 24.0 * PERIOD > due)
        due = last_err_time + 24.0 * PERIOD;
      check($realtime == due, $sformatf("word on %s MSB %0d ends at %0.1f ns, expected %0.1f",
                                        side ? "N" : "P", k, $realtime, due));
      reference_word(side, k, expected, error_units, tie, saturated);
      check(!tie && !saturated, $sformatf("case word on %s MSB %0d sits on a tie or saturates",
                                          side ? "N" : "P", k));
      check(value == expected, $sformatf("word on %s MSB %0d reads %0d, expected %0d", side ? "N" : "P", k,
                                         value, expected));
      check(value - 4.0 * error_units < 1.0 && 4.0 * error_units - value < 1.0,
            $sformatf("word on %s MSB %0d reads %0d for a weight error of %0.3f LSB", side ? "N" : "P", k,
                      value, error_units / 2.0));
    end
    frames = 0;
    last_err = value;
    last_err_time = $realtime;
    restart_from = $realtime;
    words_seen++;
  endtask

  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      if (code_valid === 1'b1)
        take_code();
      if (err_valid === 1'b1)
        take_word();
    end
  end

  // Strobes last exactly one cycle
  always @(posedge code_valid) strobe_rise[0] = $realtime;
  always @(posedge err_valid) strobe_rise[1] = $realtime;

  always @(negedge code_valid)
    if (rst_n === 1'b1)
      check($realtime - strobe_rise[0] == PERIOD,
            $sformatf("code_valid lasts %0.1f ns", $realtime - strobe_rise[0]));

  always @(negedge err_valid)
    if (rst_n === 1'b1)
      check($realtime - strobe_rise[1] == PERIOD,
            $sformatf("err_valid lasts %0.1f ns", $realtime - strobe_rise[1]));

  // One word for each rising edge of test_en. While a word runs, one more edge is held and any further
  // edge merges into it.
  always @(posedge test_en) begin
    if (rst_n === 1'b1 && request_side.size() < 2) begin
      request_side.push_back(test_side);
      request_sel.push_back(test_sel);
      request_time.push_back($realtime);
    end
  end

  always @(negedge rst_n) begin
    pending = 1'b0;
    frames = 0;
    restart_from = -1.0;
    request_side.delete();
    request_sel.delete();
    request_time.delete();
  end

  always @(posedge rst_n) reset_release = $realtime;

  // Drivers are never both on, nor on while their element samples, and no output is unknown
  function automatic bit sampling(input int side, input int i);
    if (i <= TERM)
      return smp;
    if (i == HALF)
      return 1'b0;
    return side == 0 ? smp_trimp[i - TRIM_BASE] : smp_trimn[i - TRIM_BASE];
  endfunction

  // $isunknown of a concatenation wider than 64 bits reads 1 in this Icarus, so it takes a declared vector
  logic [227:0] outputs;

  assign outputs = {tps, tps_lsb, cmp_clk, smp, smp_trimp, smp_trimn, up_p, dn_p, up_n, dn_n, code, code_valid,
                    err, err_valid};

  always @(clk) begin
    logic up, dn;
    #1;
    if (rst_n === 1'b1) begin
      if ($isunknown(outputs)) begin
        driver_errors++;
        if (driver_errors <= 3)
          $display("DETAIL %s: unknown output at %0.1f ns", label, $realtime);
      end else begin
        for (int side = 0; side < 2; side++)
          for (int i = 0; i < ELEMENTS; i++) begin
            up = side ? up_n[i] : up_p[i];
            dn = side ? dn_n[i] : dn_p[i];
            if ((!up && dn) || (sampling(side, i) && (!up || dn))) begin
              driver_errors++;
              if (driver_errors <= 3)
                $display("DETAIL %s: side %s element %0d has up %b dn %b sample %b at %0.1f ns", label,
                         side ? "N" : "P", i, up, dn, sampling(side, i), $realtime);
            end
          end
      end
    end
  end

  // The LSB nodes reset with the top plates, except in frame B's reset, where they float
  int lsb_errors = 0;

  always @(clk) begin
    #1;
    if (rst_n === 1'b1 && tps_lsb !== (tps && !(smp === 1'b0 && frames == 1))) begin
      lsb_errors++;
      if (lsb_errors <= 3)
        $display("DETAIL %s: tps_lsb %b with tps %b at %0.1f ns", label, tps_lsb, tps, $realtime);
    end
  end

  // A word that drops SMP while the array tracks must hold every driver off for half a cycle, so that the
  // sampler's wells return to the rails before a plate is driven
  int hold_errors = 0;
  int early_falls = 0;

  always @(negedge smp) begin
    if (rst_n === 1'b1 && tps === 1'b1) begin
      early_falls++;
      #1;
      if (!(&up_p && &up_n && !(|dn_p) && !(|dn_n)))
        hold_errors++;
      #(PERIOD / 2 - 3);
      if (!(&up_p && &up_n && !(|dn_p) && !(|dn_n)))
        hold_errors++;
      if (hold_errors == 1)
        $display("DETAIL %s: a driver is on within half a cycle of SMP's early fall at %0.1f ns", label, $realtime);
    end
  end

  // Stimulus

  task automatic reset(input int cycles);
    @(negedge clk);
    rst_n = 1'b0;
    repeat (cycles) @(negedge clk);
    rst_n = 1'b1;
  endtask

  task automatic wait_codes(input int count);
    int start, cycles;
    start = codes_seen;
    cycles = 0;
    while (codes_seen < start + count && cycles < count * WAIT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    check(codes_seen >= start + count, $sformatf("%0d codes missing", start + count - codes_seen));
  endtask

  task automatic wait_sampling();
    int cycles;
    cycles = 0;
    // The monitor takes the sample on the same clock edge, so it is read a little later
    do begin
      @(negedge clk);
      #0.5;
      cycles++;
    end while (!(pending && $realtime - pending_time < 1.0) && cycles < WAIT_CYCLES);
    check(cycles < WAIT_CYCLES, "no sampling instant");
  endtask

  // Positions are given without the offset, which they get added
  task automatic convert(input real p);
    @(negedge clk);
    set_position(p + offset_lsb());
    wait_codes(1);
  endtask

  task automatic convert_list(input real positions [], input int count);
    for (int n = 0; n < count; n++)
      convert(positions[n]);
  endtask

  task automatic run_word(input int side, input int k, output int value);
    int start, cycles;
    @(negedge clk);
    test_side = side[0];
    test_sel = 3'(k - 5);
    @(negedge clk);
    test_en = 1'b1;
    start = words_seen;
    cycles = 0;
    while (words_seen == start && cycles < WAIT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    check(words_seen > start, $sformatf("err_valid never came for %s MSB %0d", side ? "N" : "P", k));
    value = last_err;
    test_en = 1'b0;
  endtask

  // Datasheet rule before the clamp, on one noiseless word
  function automatic int raw_trim(input int k, input int value);
    return tester::raw_trim(k, value, 1);
  endfunction

  function automatic int clamp_trim(input int k, input int trim);
    return trim < 0 ? 0 : (trim > top(k) ? top(k) : trim);
  endfunction

  task automatic set_trim(input int side, input int k, input int trim);
    if (side == 0)
      trim_p[k] = 6'(trim);
    else
      trim_n[k] = 6'(trim);
  endtask

  task automatic set_mid_trims();
    for (int k = 5; k < 10; k++) begin
      set_trim(0, k, mid(k));
      set_trim(1, k, mid(k));
    end
  endtask

  // Trims that make each MSB binary, for cases planted around a fixed trim
  task automatic set_planted_trims();
    real units;
    int trim;
    for (int side = 0; side < 2; side++)
      for (int k = 5; k < 10; k++) begin
        units = 2.0 * (32.0 * 2.0 ** (k - 5) - h[side][k] / unit_of(side));
        trim = int'(units);
        check(trim >= 0 && trim <= top(k) && units - trim < 1e-6 && trim - units < 1e-6,
              $sformatf("case: MSB %0d on %s is not binary with any trim", k, side ? "N" : "P"));
        set_trim(side, k, trim);
      end
    check(binary_array(), "case: the array is not binary with its planted trims");
  endtask

  // Every class of input level, as positions in code units
  real carries [] = '{0.75, 1.25, 1.75, 2.25, 3.75, 4.25, 7.75, 8.25, 15.75, 16.25, 31.75, 32.25, 63.75, 64.25,
                      127.75, 128.25, 255.75, 256.25, 383.75, 384.25, 511.75, 512.25, 639.75, 640.25, 767.75,
                      768.25, 895.75, 896.25, 959.75, 960.25, 991.75, 992.25, 1007.75, 1008.25, 1015.75,
                      1016.25, 1019.75, 1020.25, 1021.75, 1022.25, 1022.75, 1023.25};
  real classes [] = '{511.5, 512.3, 510.7, 514.4, 508.6, 700.4, 322.6, 1022.6, 1023.45, 0.4, -0.45,
                      1023.5, -0.5, 1087.5, -64.5, 1300.0, -300.0};
  real short_list [] = '{511.5, 512.3, 510.7, 255.7, 256.3, 511.7, 512.6, 767.7, 768.3, 700.4, 322.6, 1022.6,
                         0.4, 1090.0, -70.0};

  task automatic conversion_reset(input real first_p, input real second_p, input int phase);
    // Reset a conversion that sampled first_p, phase cycles after its sampling instant
    @(negedge clk);
    set_position(first_p + offset_lsb());
    wait_sampling();
    repeat (phase) @(negedge clk);
    rst_n = 1'b0;
    set_position(second_p + offset_lsb());
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    wait_codes(1);
  endtask

  // Cases

  task automatic case_levels();
    set_planted_trims();
    reset(3);
    convert_list(classes, classes.size());
    convert_list(carries, carries.size());
    for (int phase = 1; phase < 14; phase += 3)
      conversion_reset(700.4 + phase, 321.3 - phase, phase);
    check(abandoned == 0, $sformatf("%0d conversions abandoned with no word", abandoned));
  endtask

  task automatic words_all();
    int value;
    for (int side = 0; side < 2; side++)
      for (int k = 5; k < 10; k++)
        run_word(side, k, value);
  endtask

  task automatic case_fixed();
    set_planted_trims();
    reset(3);
    convert_list(short_list, short_list.size());
    words_all();
    convert_list(short_list, short_list.size());
  endtask

  // The production tester: offset before trim at mid-code, then each MSB from the smallest, P then N
  task automatic case_tester();
    int value, raw, trim;
    bit unclamped;
    real planted, residual;
    set_mid_trims();
    reset(3);
    @(negedge clk);
    set_position(511.5);
    wait_codes(1);
    $display("%s: offset before trim %0d LSB", label, int'(code) - 512);
    for (int side = 0; side < 2; side++)
      for (int k = 5; k < 10; k++) begin
        planted = (msb_heavy(side, k) - lower_sum(side, k)) / unit_of(side);
        run_word(side, k, value);
        raw = raw_trim(k, value);
        trim = clamp_trim(k, raw);
        unclamped = raw == trim;
        set_trim(side, k, trim);
        residual = (msb_heavy(side, k) - 0.5 * (mid(k) - trim) * unit_of(side) - lower_sum(side, k))
                   / unit_of(side);
        $display("%s: %s MSB %0d err %0d trim %0d, residual %0.3f u", label, side ? "N" : "P", k, value, trim,
                 residual);
        if (unclamped)
          check(residual <= 0.5 + 1e-9 && residual >= -0.5 - 1e-9,
                $sformatf("%s MSB %0d trim %0d leaves %0.3f units", side ? "N" : "P", k, trim, residual));
        if (2.0 * planted - $floor(2.0 * planted + 0.5) < 1e-9 && $floor(2.0 * planted + 0.5) - 2.0 * planted < 1e-9
            && unclamped)
          check(residual < 1e-9 && residual > -1e-9,
                $sformatf("%s MSB %0d trim %0d leaves %0.3f units of an error on the trim grid",
                          side ? "N" : "P", k, trim, residual));
        repeat (2) @(negedge clk);
      end
    convert_list(short_list, short_list.size());
    convert_list(carries, carries.size());
  endtask

  // Words against the conversion sequence, toggled requests and resets
  bit cycling = 1'b0;
  int cycle_index = 0;

  always @(negedge clk)
    if (cycling && code_valid === 1'b1) begin
      set_position(short_list[cycle_index % short_list.size()] + offset_lsb());
      cycle_index++;
    end

  task automatic wait_word(input int count);
    int start, cycles;
    start = words_seen;
    cycles = 0;
    while (words_seen < start + count && cycles < count * WAIT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    check(words_seen == start + count, $sformatf("%0d of %0d words came", words_seen - start, count));
  endtask

  task automatic toggled_request(input int gap, input int second_sel);
    // A second rising edge gap cycles after the first, with its own selection set while test_en is low
    fork
      begin
        @(negedge clk);
        test_side = 1'b0;
        test_sel = 3'd2;
        @(negedge clk);
        test_en = 1'b1;
        repeat (2) @(negedge clk);
        test_en = 1'b0;
        @(negedge clk);
        test_side = 1'b1;
        test_sel = 3'(second_sel);
        repeat (gap - 3) @(negedge clk);
        test_en = 1'b1;
        repeat (3) @(negedge clk);
        test_en = 1'b0;
      end
      wait_word(2);
    join
    repeat (2) @(negedge clk);
  endtask

  task automatic case_sequence();
    set_planted_trims();
    set_position(511.5 + offset_lsb());
    reset(3);
    cycling = 1'b1;
    wait_codes(4);

    // A word started at every phase of a conversion abandons it and runs whole
    for (int phase = 0; phase < 16; phase++) begin
      wait_sampling();
      repeat (phase) @(negedge clk);
      test_side = phase[0];
      test_sel = 3'(phase % 5);
      @(negedge clk);
      test_en = 1'b1;
      wait_word(1);
      test_en = 1'b0;
    end
    check(abandoned > 0, "no word abandoned a conversion");
    check(early_falls > 0, "no word started while the array tracked");

    // Words started while the first conversion after a word tracks
    for (int gap = 1; gap < 8; gap += 3) begin
      repeat (gap) @(negedge clk);
      test_en = 1'b1;
      wait_word(1);
      test_en = 1'b0;
    end
    wait_codes(2);

    // A second rising edge during a word, early, late, at its end and just after
    for (int gap = 4; gap < 30; gap += 3)
      toggled_request(gap, (gap / 3) % 5);
    wait_codes(2);

    // Two more rising edges during one word merge into one pending word
    begin : merged_edges
      int words_before;
      words_before = words_seen;
      fork
        repeat (3) begin
          @(negedge clk);
          test_en = 1'b1;
          repeat (3) @(negedge clk);
          test_en = 1'b0;
          repeat (2) @(negedge clk);
        end
        wait_word(2);
      join
      repeat (3 * 24) @(negedge clk);
      check(words_seen == words_before + 2, $sformatf("three edges within one word ran %0d words, not 2",
                                                      words_seen - words_before));
    end
    wait_codes(2);

    // test_en held high runs one word only
    test_en = 1'b1;
    repeat (70) @(negedge clk);
    test_en = 1'b0;
    wait_codes(2);

    // A reset in the middle of a word and in the middle of a conversion
    test_en = 1'b1;
    repeat (14) @(negedge clk);
    rst_n = 1'b0;
    test_en = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    wait_codes(3);
    cycling = 1'b0;
    conversion_reset(600.3, 400.6, 6);
    wait_codes(2);
  endtask

  // Run
  initial begin
    string name;
    rst_n = 1'b0;
    for (int k = 5; k < 10; k++) begin
      trim_p[k] = 6'(mid(k));
      trim_n[k] = 6'(mid(k));
    end
    if (!$value$plusargs("label=%s", label))
      label = "logic";
    if (!$value$plusargs("case=%s", name))
      $fatal(1, "logic_top: no +case=NAME");
    read_params();

    // An input change at time 0 can come before the model waits for it, so the first one comes later
    #1;
    set_position(511.5);
    check(noise == 0.0 && ktc == 0.0 && memory == 0.0 && vcmt_dev == 0.0,
          "case: noise, kT/C, memory or a VCMT deviation makes the answers unpredictable");
    check(vref > 0.0 && unit_of(0) > 0.0 && unit_of(1) > 0.0, "case: no vref or unit transfer");

    if (name == "levels") case_levels();
    else if (name == "fixed") case_fixed();
    else if (name == "tester") case_tester();
    else if (name == "sequence") case_sequence();
    else $fatal(1, "logic_top: unknown case %s", name);

    repeat (4) @(negedge clk);
    check(request_side.size() == 0, $sformatf("%0d requested words never ran", request_side.size()));
    check(driver_errors == 0, $sformatf("%0d driver rule violations or unknown outputs", driver_errors));
    check(lsb_errors == 0, $sformatf("%0d edges with tps_lsb out of step", lsb_errors));
    check(hold_errors == 0, $sformatf("%0d of %0d early SMP falls with a driver on", hold_errors, early_falls));
    $display("logic_top: case %s checks %0d failures %0d codes %0d words %0d", label, checks, failures, codes_seen,
             words_seen);
    $finish;
  end

  // Safety net in simulated time
  initial begin
    #20ms;
    $display("FAIL %s: simulation ran out of time", label);
    $display("logic_top: case %s checks %0d failures %0d codes %0d words %0d", label, checks, failures + 1,
             codes_seen, words_seen);
    $finish;
  end

endmodule
