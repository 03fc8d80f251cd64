`timescale 1ns/1ps

// Self-checking testbench of sar_logic on the real-number model, with every answer worked out from the
// model's own parameter file
module logic_top;

  localparam real PERIOD = 125.0;
  localparam int ELEMENTS = 38;
  localparam int TERM = 10;
  localparam int HALF = 11;
  localparam int TRIM_BASE = 12;
  localparam real INPUT_CM = 0.6;
  localparam int WAIT_CYCLES = 80;

  // Word cycles, counted from 0 at the start edge
  localparam int LAST_TRIAL = 22;
  localparam int WORD_END = 23;

  // From the edge that restarts tracking to the sampling instant, between two sampling instants otherwise,
  // and from a sampling instant to its code_valid
  localparam real LONG_TRACK = 7.5 * PERIOD;
  localparam real SLOT = 16.0 * PERIOD;
  localparam real CODE_DELAY = 11.0 * PERIOD;

  localparam logic [7:0] REFUSED = 8'h80;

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
  logic        err_flag;
  logic        busy;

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
    .code, .code_valid, .err, .err_valid, .err_flag, .busy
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

  function automatic string side_name(input int side);
    if (side == 0)
      return "P";
    return "N";
  endfunction

  // Icarus pads a string chosen by ?: to the longer one, so this chooses with if
  function automatic string either(input bit choice, input string yes, input string no);
    if (choice)
      return yes;
    return no;
  endfunction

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

  // Trim words as one vector: six bits for each MSB, P below N
  function automatic logic [59:0] pin_trims();
    logic [59:0] trims;
    trims = '0;
    for (int k = 5; k < 10; k++) begin
      trims[6 * (k - 5) +: 6] = k == 9 ? trim_p[k] : {1'b0, trim_p[k][4:0]};
      trims[30 + 6 * (k - 5) +: 6] = k == 9 ? trim_n[k] : {1'b0, trim_n[k][4:0]};
    end
    return trims;
  endfunction

  function automatic bit trim_bit(input logic [59:0] trims, input int side, input int k, input int j);
    return trims[30 * side + 6 * (k - 5) + j];
  endfunction

  // A difference at the comparator this close to zero is a tie, whose decision the case cannot predict
  function automatic real tie_margin();
    return 1e-4 * vref * unit_of(0);
  endfunction

  // Reference conversion. A top plate moves from the sampling instant by its plates' steps, with the code
  // bits at VREF on P and inverted on N, every enabled trim following its MSB and the termination at ground.
  function automatic real conversion_change(input logic [59:0] trims, input int side, input int value,
                                            input real vin);
    real sum, level;
    sum = -h[side][TERM] * vin;
    for (int i = 0; i < 10; i++) begin
      level = ((value >> i) & 1) == (side == 0 ? 1 : 0) ? vref : 0.0;
      sum += h[side][i] * (level - vin);
      if (i >= 5)
        for (int j = 0; j < width(i); j++)
          if (trim_bit(trims, side, i, j))
            sum += h[side][trim_element(i, j)] * (level - vin);
    end
    return sum;
  endfunction

  task automatic reference_code(input logic [59:0] trims, input real p, input real n, output int value,
                                output bit tie);
    int trial;
    real difference;
    value = 0;
    tie = 1'b0;
    for (int b = 9; b >= 0; b--) begin
      trial = value | (1 << b);
      difference = conversion_change(trims, 0, trial, p) - conversion_change(trims, 1, trial, n) + offset;
      if (difference < tie_margin() && difference > -tie_margin())
        tie = 1'b1;
      if (!(difference > 0.0))
        value = trial;
    end
  endtask

  // The array is binary when every bit, with its enabled trims, is 2^i units and the termination one unit
  function automatic bit binary_array(input logic [59:0] trims);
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
            if (trim_bit(trims, side, i, j))
              weight += h[side][trim_element(i, j)];
        weight -= (2.0 ** i) * unit_of(side);
        if (weight > 1e-9 * unit_of(side) || weight < -1e-9 * unit_of(side))
          binary = 1'b0;
      end
    end
    return binary;
  endfunction

  // Weight of MSB k with its top trim bit (mid-code) against every lower element with the given trims
  function automatic real msb_heavy(input int side, input int k);
    return h[side][k] + h[side][trim_element(k, width(k) - 1)];
  endfunction

  function automatic real lower_sum(input logic [59:0] trims, input int side, input int k);
    real sum;
    sum = h[side][TERM];
    for (int i = 0; i < k; i++)
      sum += h[side][i];
    for (int m = 5; m < k; m++)
      for (int j = 0; j < width(m); j++)
        if (trim_bit(trims, side, m, j))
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

  // Residue codes of frames A and B, and whether any trial sat on a tie, as {tie, frame B, frame A}
  function automatic logic [14:0] residue_search(input logic [59:0] trims, input int side, input int k);
    int converting, value, trial;
    logic [14:0] result;
    real swing, converted, difference;
    bit keep;
    converting = 1 - side;
    swing = msb_heavy(side, k) - lower_sum(trims, side, k);
    result = '0;
    for (int frame = 0; frame < 2; frame++) begin
      value = 0;
      for (int b = 6; b >= 0; b--) begin
        trial = value | (1 << b);
        converted = vref * (residue_weight(converting, trial) - residue_weight(converting, 64));
        difference = side == 0 ? vref * (frame == 0 ? -swing : swing) - converted + offset
                               : converted - vref * (frame == 0 ? -swing : swing) + offset;
        if (difference < tie_margin() && difference > -tie_margin())
          result[14] = 1'b1;
        keep = side == 0 ? difference > 0.0 : !(difference > 0.0);
        if (keep)
          value = trial;
      end
      result[7 * frame +: 7] = 7'(value);
    end
    return result;
  endfunction

  function automatic int expected_word(input logic [59:0] trims, input int side, input int k);
    logic [14:0] result;
    result = residue_search(trims, side, k);
    return int'(result[13:7]) - int'(result[6:0]);
  endfunction

  task automatic reference_word(input logic [59:0] trims, input int side, input int k, output int word,
                                output real error_units, output bit tie, output bit saturated);
    logic [14:0] result;
    result = residue_search(trims, side, k);
    error_units = (msb_heavy(side, k) - lower_sum(trims, side, k)) / unit_of(1 - side);
    tie = result[14];
    saturated = result[6:0] == 7'd0 || result[6:0] == 7'd127 || result[13:7] == 7'd0 || result[13:7] == 7'd127;
    word = int'(result[13:7]) - int'(result[6:0]);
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

  // Latencies seen by the testers and the monitors, as the lowest and highest value of each

  localparam int LATENCIES = 9;
  real latency_low [LATENCIES];
  real latency_high [LATENCIES];
  int  latency_count [LATENCIES];

  function automatic string latency_name(input int n);
    case (n)
      0: return "test_en rise to busy rise";
      1: return "test_en rise to err_valid rise, word";
      2: return "test_en rise to err_valid rise, refused select";
      3: return "test_en fall to err_valid fall";
      4: return "rst_n rise to the first sampling instant, trims 0";
      5: return "rst_n rise to the first sampling instant, trims not 0";
      6: return "word's err_valid rise to the next sampling instant, no trim change";
      7: return "word's err_valid rise to the next sampling instant, trims changed";
      default: return "refusal's err_valid rise to the next sampling instant";
    endcase
  endfunction

  task automatic note_latency(input int n, input real value);
    if (latency_count[n] == 0 || value < latency_low[n])
      latency_low[n] = value;
    if (latency_count[n] == 0 || value > latency_high[n])
      latency_high[n] = value;
    latency_count[n]++;
  endtask

  // Expected handshake, from the pins just before each rising edge

  int  release_edges = 0;
  bit  seen_meta = 1'b1;
  bit  seen_sync = 1'b1;
  bit  seen_last = 1'b1;
  bit  word_running = 1'b0;
  int  word_cycle = 0;
  int  word_side = 0;
  int  word_msb = 5;
  logic [3:0]  word_select;
  bit  word_broken = 1'b0;
  logic [59:0] word_trims = '0;
  real word_start_time = 0.0;
  bit  valid_due = 1'b0;
  logic [7:0] err_due = '0;
  bit  flag_due = 1'b0;
  bit  err_known = 1'b1;

  // Trims taken at each word's start and at every tracking edge where they moved
  logic [59:0] shadow = '0;
  real track_start = -1.0;
  real last_sample = -1.0;
  real last_retrack = -1.0;
  int  retracks = 0;

  // Counts and events
  int  starts = 0;
  int  refusals = 0;
  int  answers = 0;
  int  flagged = 0;
  int  tracking_starts = 0;
  int  busy_rises = 0;
  int  codes_seen = 0;
  int  abandoned = 0;
  int  frames = 0;
  real frame_time = 0.0;
  bit  pending = 1'b0;
  int  pending_code;
  real pending_time;
  real pending_p;
  real reset_release = -1.0;
  real valid_time = -1.0;
  int  valid_kind = 0;
  int  valid_retracks = 0;
  real busy_rise_time = -1.0;
  real valid_rise_time = -1.0;
  real valid_fall_time = -1.0;
  real code_rise_time = 0.0;

  int  valid_errors = 0;
  int  busy_errors = 0;
  int  held_errors = 0;
  int  hold_errors = 0;
  int  hold_events = 0;
  int  stray_frames = 0;
  int  driver_errors = 0;
  int  lsb_errors = 0;

  // Answer of the word that ends at this edge
  int  answer_expected;
  real answer_units;
  bit  answer_tie;
  bit  answer_saturated;

  function automatic bit drivers_off();
    return &up_p && &up_n && !(|dn_p) && !(|dn_n);
  endfunction

  task automatic detail(inout int count, input string what);
    count++;
    if (count <= 3)
      $display("DETAIL %s: %s at %0.1f ns", label, what, $realtime);
  endtask

  // Drivers as they stand after each falling edge, for the hold around a word's start edge
  bit off_at_fall = 1'b0;

  always @(negedge clk) begin
    #1;
    off_at_fall = drivers_off();
  end

  always @(negedge rst_n) begin
    pending = 1'b0;
    frames = 0;
    release_edges = 0;
    seen_meta = 1'b1;
    seen_sync = 1'b1;
    seen_last = 1'b1;
    word_running = 1'b0;
    valid_due = 1'b0;
    err_due = '0;
    flag_due = 1'b0;
    err_known = 1'b1;
    shadow = '0;
    track_start = -1.0;
    last_sample = -1.0;
    valid_time = -1.0;
  end

  always @(posedge rst_n) reset_release = $realtime;

  always @(posedge clk) begin
    real edge_time;
    bit active, smp_before, request, started, refused, answered;
    logic [59:0] trims_now;
    logic [3:0] select_now;

    edge_time = $realtime;
    active = 1'b0;
    started = 1'b0;
    refused = 1'b0;
    answered = 1'b0;
    smp_before = smp === 1'b1;
    trims_now = pin_trims();
    select_now = {test_side, test_sel};

    // The two edges after rst_n rises release the internal reset
    if (rst_n === 1'b1 && release_edges < 2) begin
      release_edges++;
      if (release_edges == 2)
        track_start = edge_time;
    end else if (rst_n === 1'b1) begin
      active = 1'b1;
      request = seen_sync && !seen_last;
      started = request && !word_running && test_sel <= 3'd4;
      refused = request && !word_running && test_sel > 3'd4;

      if (started) begin
        word_running = 1'b1;
        word_cycle = 0;
        word_side = test_side;
        word_msb = 5 + test_sel;
        word_select = select_now;
        word_broken = 1'b0;
        word_trims = trims_now;
        word_start_time = edge_time;
        shadow = trims_now;
        valid_due = valid_due && seen_sync;
        starts++;
      end else if (refused) begin
        valid_due = 1'b1;
        err_due = REFUSED;
        flag_due = 1'b1;
        err_known = 1'b1;
        track_start = edge_time;
        refusals++;
      end else if (word_running) begin
        if (word_cycle <= LAST_TRIAL && (!seen_sync || select_now != word_select))
          word_broken = 1'b1;
        if (word_cycle == LAST_TRIAL) begin
          answered = 1'b1;
          valid_due = 1'b1;
          reference_word(word_trims, word_side, word_msb, answer_expected, answer_units, answer_tie,
                         answer_saturated);
          err_due = 8'(answer_expected);
          flag_due = answer_saturated || word_broken;
          err_known = !word_broken;
        end else begin
          valid_due = valid_due && seen_sync;
        end
        if (word_cycle == WORD_END) begin
          word_running = 1'b0;
          track_start = edge_time;
        end
        word_cycle++;
      end else begin
        valid_due = valid_due && seen_sync;
      end

      if ((started || refused) && pending) begin
        pending = 1'b0;
        abandoned++;
      end
      if ((started || refused) && smp_before)
        tracking_starts++;

      seen_last = seen_sync;
      seen_sync = seen_meta;
      seen_meta = test_en === 1'b1;
    end

    #1;

    // Every driver is off from the falling edge before a word's start edge to the falling edge after it
    if (started || refused) begin
      hold_events++;
      if (!(off_at_fall && drivers_off()))
        detail(hold_errors, "a driver is on in the cycle around a start edge");
    end

    // A tracking edge has SMP high on both sides of it and no request: it takes trims that moved
    if (active && !started && !refused && smp_before && smp === 1'b1 && trims_now != shadow) begin
      shadow = trims_now;
      track_start = edge_time;
      last_retrack = edge_time;
      retracks++;
    end

    if (answered)
      take_word(edge_time);
    if (refused)
      take_refusal(edge_time);

    if (err_valid !== valid_due)
      detail(valid_errors, $sformatf("err_valid %b, expected %b", err_valid, valid_due));
    if (busy !== (word_running && !valid_due))
      detail(busy_errors, $sformatf("busy %b, expected %b", busy, word_running && !valid_due));
    if (err_known && (err !== err_due || err_flag !== flag_due))
      detail(held_errors, $sformatf("err %0d err_flag %b, expected %0d and %b held", $signed(err), err_flag,
                                    $signed(err_due), flag_due));
  end

  // A word's answer, on the edge that raises err_valid
  task automatic take_word(input real edge_time);
    int value;
    string name;
    value = $signed(err);
    name = $sformatf("word on %s MSB %0d started at %0.1f ns", side_name(word_side), word_msb,
                     word_start_time);
    check(err_valid === 1'b1, $sformatf("%s: no err_valid %0d edges after its start", name, LAST_TRIAL + 1));
    check(frames == 2, $sformatf("%s: err_valid after %0d test frames", name, frames));
    check(!pending, $sformatf("%s: err_valid with a conversion in flight", name));
    check(edge_time - frame_time == 7.5 * PERIOD,
          $sformatf("%s: err_valid %0.1f ns after frame B's sampling instant", name, edge_time - frame_time));
    if (word_broken) begin
      check(err_flag === 1'b1, $sformatf("%s: broken handshake without err_flag (err %0d)", name, value));
      err_due = err;
      err_known = 1'b1;
    end else begin
      check(!answer_tie, $sformatf("case %s sits on a tie", name));
      check(value == answer_expected, $sformatf("%s reads %0d, expected %0d", name, value, answer_expected));
      check(err_flag === answer_saturated,
            $sformatf("%s: err_flag %b for a residue that %s", name, err_flag,
                      either(answer_saturated, "saturates", "stays inside its range")));
      if (!answer_saturated)
        check(value - 4.0 * answer_units < 1.0 && 4.0 * answer_units - value < 1.0,
              $sformatf("%s reads %0d for a weight error of %0.3f LSB", name, value, answer_units / 2.0));
    end
    answers++;
    if (err_flag === 1'b1)
      flagged++;
    frames = 0;
    valid_time = edge_time;
    valid_kind = 0;
    valid_retracks = retracks;
  endtask

  task automatic take_refusal(input real edge_time);
    check(err_valid === 1'b1 && $signed(err) == -128 && err_flag === 1'b1 && busy === 1'b0,
          $sformatf("select %0d: err_valid %b err %0d err_flag %b busy %b, expected 1, -128, 1 and 0", test_sel,
                    err_valid, $signed(err), err_flag, busy));
    valid_time = edge_time;
    valid_kind = 1;
  endtask

  // Sampling instants and test frames

  // Expected code of the sample just taken, from the reference conversion with the trims in the shadow and,
  // on a binary array, from the ideal quantiser too
  task automatic take_sample();
    bit tie;
    int expected, ideal;
    reference_code(shadow, vin_p, vin_n, expected, tie);
    if (tie)
      check(1'b0, $sformatf("case input %0.6f V sits on a decision tie", vin_p - vin_n));
    if (binary_array(shadow)) begin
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

  task automatic sampled();
    real now;
    now = $realtime;
    check(!word_running, $sformatf("a conversion sampled at %0.1f ns during a word", now));
    if (track_start >= 0.0)
      check(now - track_start == LONG_TRACK,
            $sformatf({"the sampling instant at %0.1f ns comes %0.1f ns after the edge that restarted tracking, ",
                       "expected %0.1f"}, now, now - track_start, LONG_TRACK));
    else if (last_sample >= 0.0)
      check(now - last_sample == SLOT, $sformatf("sampling instants at %0.1f and %0.1f ns", last_sample, now));

    if (reset_release >= 0.0)
      note_latency(shadow == '0 ? 4 : 5, now - reset_release);
    if (valid_time >= 0.0) begin
      if (valid_kind == 1)
        note_latency(8, now - valid_time);
      else
        note_latency(retracks == valid_retracks ? 6 : 7, now - valid_time);
    end
    reset_release = -1.0;
    valid_time = -1.0;
    track_start = -1.0;
    last_sample = now;
    take_sample();
  endtask

  always @(negedge tps) begin
    if (rst_n === 1'b1) begin
      if (smp === 1'b1) begin
        sampled();
      end else begin
        frames++;
        frame_time = $realtime;
        if (!word_running)
          detail(stray_frames, "a test frame with no word running");
        check(frames <= 2, $sformatf("test frame %0d of one word", frames));
      end
    end
  end

  task automatic take_code();
    check(pending, $sformatf("code_valid with no conversion sampled (code %0d)", code));
    check(!word_running, "code_valid during a test word");
    if (pending) begin
      check($realtime - pending_time == CODE_DELAY,
            $sformatf("code_valid %0.1f ns after the sampling instant", $realtime - pending_time));
      check(code == pending_code, $sformatf("code %0d at %0.6f V, expected %0d", code, pending_p, pending_code));
    end
    pending = 1'b0;
    codes_seen++;
  endtask

  always @(negedge clk)
    if (rst_n === 1'b1 && code_valid === 1'b1)
      take_code();

  // code_valid lasts exactly one cycle
  always @(posedge code_valid) code_rise_time = $realtime;

  always @(negedge code_valid)
    if (rst_n === 1'b1)
      check($realtime - code_rise_time == PERIOD,
            $sformatf("code_valid lasts %0.1f ns", $realtime - code_rise_time));

  always @(posedge busy) begin
    busy_rise_time = $realtime;
    busy_rises++;
  end

  always @(posedge err_valid) valid_rise_time = $realtime;
  always @(negedge err_valid) valid_fall_time = $realtime;

  // Drivers are never both on, nor on while their element samples, and no output is unknown
  function automatic bit sampling(input int side, input int i);
    if (i <= TERM)
      return smp;
    if (i == HALF)
      return 1'b0;
    return side == 0 ? smp_trimp[i - TRIM_BASE] : smp_trimn[i - TRIM_BASE];
  endfunction

  // $isunknown of a concatenation wider than 64 bits reads 1 in this Icarus, so it takes a declared vector
  logic [229:0] outputs;

  assign outputs = {tps, tps_lsb, cmp_clk, smp, smp_trimp, smp_trimn, up_p, dn_p, up_n, dn_n, code, code_valid,
                    err, err_valid, err_flag, busy};

  always @(clk) begin
    logic up, dn;
    #1;
    if (rst_n === 1'b1) begin
      if ($isunknown(outputs)) begin
        detail(driver_errors, "unknown output");
      end else begin
        for (int side = 0; side < 2; side++)
          for (int i = 0; i < ELEMENTS; i++) begin
            up = side ? up_n[i] : up_p[i];
            dn = side ? dn_n[i] : dn_p[i];
            if ((!up && dn) || (sampling(side, i) && (!up || dn)))
              detail(driver_errors, $sformatf("side %s element %0d has up %b dn %b sample %b", side_name(side), i,
                                              up, dn, sampling(side, i)));
          end
      end
    end
  end

  // The LSB nodes reset with the top plates, except in frame B's reset, where they float
  always @(clk) begin
    #1;
    if (rst_n === 1'b1 && tps_lsb !== (tps && !(smp === 1'b0 && frames == 1)))
      detail(lsb_errors, $sformatf("tps_lsb %b with tps %b", tps_lsb, tps));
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

  // err_valid read by a tester on the falling clock edges
  task automatic wait_valid(input bit level, input string what);
    int cycles;
    cycles = 0;
    while (err_valid !== level && cycles < WAIT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    check(err_valid === level, $sformatf("err_valid never went %0d %s", level, what));
  endtask

  // Production tester, four-phase on err_valid. test_en rises settle falling edges after err_valid is seen low.
  task automatic tester_word(input int side, input int sel, input int settle, output int value, output bit flag);
    int answers_before;
    real raised, lowered;
    string name;
    name = $sformatf("%s select %0d", side_name(side), sel);
    if (test_en !== 1'b0) begin
      @(negedge clk);
      test_en = 1'b0;
    end
    wait_valid(1'b0, $sformatf("answers_before the tester raised test_en for %s", name));
    repeat (settle) @(negedge clk);
    test_side = side[0];
    test_sel = 3'(sel);
    test_en = 1'b1;
    raised = $realtime;
    answers_before = answers + refusals;

    wait_valid(1'b1, $sformatf("for %s", name));
    value = $signed(err);
    flag = err_flag;
    check(answers + refusals == answers_before + 1,
          $sformatf("the tester read err_valid for %s with %0d answers since test_en rose", name,
                    answers + refusals - answers_before));
    if (busy_rise_time > raised)
      note_latency(0, busy_rise_time - raised);
    note_latency(sel > 4 ? 2 : 1, valid_rise_time - raised);

    test_en = 1'b0;
    lowered = $realtime;
    wait_valid(1'b0, $sformatf("after the tester lowered test_en for %s", name));
    note_latency(3, valid_fall_time - lowered);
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

  task automatic set_trims(input logic [59:0] trims);
    for (int k = 5; k < 10; k++) begin
      trim_p[k] = trims[6 * (k - 5) +: 6];
      trim_n[k] = trims[30 + 6 * (k - 5) +: 6];
    end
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
              $sformatf("case: MSB %0d on %s is not binary with any trim", k, side_name(side)));
        set_trim(side, k, trim);
      end
    check(binary_array(pin_trims()), "case: the array is not binary with its planted trims");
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

  // Next rising clock edge after time t
  function automatic real next_rise(input real t);
    return PERIOD / 2.0 + PERIOD * $ceil((t - PERIOD / 2.0) / PERIOD);
  endfunction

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
    bit flag;
    for (int side = 0; side < 2; side++)
      for (int k = 5; k < 10; k++)
        tester_word(side, k - 5, 1, value, flag);
  endtask

  task automatic case_fixed();
    set_planted_trims();
    reset(3);
    convert_list(short_list, short_list.size());
    words_all();
    convert_list(short_list, short_list.size());
  endtask

  // The production tester: offset before trim at mid-code, then each MSB from the smallest, P then N. It
  // writes no trim from a flagged word.
  task automatic case_tester();
    int value, raw, trim;
    bit flag, unclamped;
    real planted, residual;
    set_mid_trims();
    reset(3);
    @(negedge clk);
    set_position(511.5);
    wait_codes(1);
    $display("%s: offset before trim %0d LSB", label, int'(code) - 512);
    for (int side = 0; side < 2; side++)
      for (int k = 5; k < 10; k++) begin
        planted = (msb_heavy(side, k) - lower_sum(pin_trims(), side, k)) / unit_of(side);
        tester_word(side, k - 5, 1, value, flag);
        if (flag) begin
          $display("%s: %s MSB %0d err %0d flagged, trim left at %0d", label, side_name(side), k, value, mid(k));
        end else begin
          raw = raw_trim(k, value);
          trim = clamp_trim(k, raw);
          unclamped = raw == trim;
          set_trim(side, k, trim);
          residual = (msb_heavy(side, k) - 0.5 * (mid(k) - trim) * unit_of(side) - lower_sum(pin_trims(), side, k))
                     / unit_of(side);
          $display("%s: %s MSB %0d err %0d trim %0d, residual %0.3f u", label, side_name(side), k, value, trim,
                   residual);
          if (unclamped)
            check(residual <= 0.5 + 1e-9 && residual >= -0.5 - 1e-9,
                  $sformatf("%s MSB %0d trim %0d leaves %0.3f units", side_name(side), k, trim, residual));
          if (2.0 * planted - $floor(2.0 * planted + 0.5) < 1e-9
              && $floor(2.0 * planted + 0.5) - 2.0 * planted < 1e-9 && unclamped)
            check(residual < 1e-9 && residual > -1e-9,
                  $sformatf("%s MSB %0d trim %0d leaves %0.3f units of an error on the trim grid",
                            side_name(side), k, trim, residual));
        end
        repeat (2) @(negedge clk);
      end
    convert_list(short_list, short_list.size());
    convert_list(carries, carries.size());
  endtask

  // A residue beyond its range comes back flagged, and the tester trims the other MSBs around it
  task automatic case_saturate();
    int flagged_before, answers_before;
    flagged_before = flagged;
    answers_before = answers;
    case_tester();
    check(flagged - flagged_before >= 2 && answers - answers_before - (flagged - flagged_before) >= 2,
          $sformatf("case: %0d of %0d words flagged, expected at least two flagged and two not",
                    flagged - flagged_before, answers - answers_before));
  endtask

  // Words against the conversion sequence, broken handshakes and resets
  bit cycling = 1'b0;
  int cycle_index = 0;

  always @(negedge clk)
    if (cycling && code_valid === 1'b1) begin
      set_position(short_list[cycle_index % short_list.size()] + offset_lsb());
      cycle_index++;
    end

  // A second rising edge gap cycles after the first, with its own selection
  task automatic toggled_request(input int gap, input int second_sel);
    int starts_before, answers_before, flagged_before, expected;
    starts_before = starts;
    answers_before = answers;
    flagged_before = flagged;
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
    repeat (2 * (WORD_END + 1) + 8 - gap) @(negedge clk);

    // Both rises are seen on the same edge count, so the second asks gap edges after the first word's start
    expected = gap <= WORD_END + 1 ? 1 : 2;
    check(starts - starts_before == expected && answers - answers_before == expected,
          $sformatf({"a second rising edge %0d cycles after the first started %0d words and answered %0d, ",
                     "expected %0d"}, gap, starts - starts_before, answers - answers_before, expected));
    check(flagged - flagged_before == answers - answers_before,
          $sformatf("a second rising edge %0d cycles after the first: %0d of %0d words flagged, expected all",
                    gap, flagged - flagged_before, answers - answers_before));
  endtask

  int gaps [] = '{4, 10, 16, 22, 23, 24, 25, 28};

  task automatic case_sequence();
    int value, starts_before, answers_before, flagged_before;
    bit flag;
    set_planted_trims();
    set_position(511.5 + offset_lsb());
    reset(3);
    cycling = 1'b1;
    wait_codes(4);

    // A word started at every phase of a conversion abandons it and runs whole
    for (int phase = 0; phase < 16; phase++) begin
      wait_sampling();
      tester_word(phase % 2, phase % 5, phase, value, flag);
    end
    check(abandoned > 0, "no word abandoned a conversion");
    check(tracking_starts > 0, "no word started while the array tracked");

    // Words started while the conversion after a word tracks: test_en rises 0 to 3 cycles after err_valid
    // falls
    for (int settle = 0; settle < 4; settle++)
      tester_word(1 - settle % 2, 4 - settle, settle, value, flag);
    wait_codes(2);

    // A second rising edge during a word, early, late, on the edges that raise err_valid and end the word, and
    // after it
    foreach (gaps[n])
      toggled_request(gaps[n], n % 5);
    wait_codes(2);

    // Three rising edges within one word run that word alone, flagged
    starts_before = starts;
    answers_before = answers;
    flagged_before = flagged;
    repeat (3) begin
      @(negedge clk);
      test_en = 1'b1;
      repeat (3) @(negedge clk);
      test_en = 1'b0;
      repeat (2) @(negedge clk);
    end
    repeat (2 * (WORD_END + 1)) @(negedge clk);
    check(starts - starts_before == 1 && answers - answers_before == 1 && flagged - flagged_before == 1,
          $sformatf("three edges within one word started %0d words, answered %0d and flagged %0d, expected 1 each",
                    starts - starts_before, answers - answers_before, flagged - flagged_before));
    wait_codes(2);

    // test_en held high runs one word, whose err_valid stays high until test_en falls
    starts_before = starts;
    @(negedge clk);
    test_en = 1'b1;
    repeat (70) @(negedge clk);
    check(err_valid === 1'b1 && starts - starts_before == 1,
          $sformatf("test_en held high 70 cycles: %0d words and err_valid %b, expected 1 word and err_valid high",
                    starts - starts_before, err_valid));
    test_en = 1'b0;
    wait_valid(1'b0, "after test_en fell");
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

  // Handshake cases, on an array whose consecutive words all differ

  // A one-clock test_en pulse for P MSB 5, with test_sel moved to MSB 6 as test_en falls
  task automatic pulse_with_moved_select();
    int answers_before, value;
    bit flag;
    wait_valid(1'b0, "before the pulse");
    @(negedge clk);
    test_side = 1'b0;
    test_sel = 3'd0;
    @(negedge clk);
    test_en = 1'b1;
    answers_before = answers;
    @(negedge clk);
    test_en = 1'b0;
    test_sel = 3'd1;
    wait_valid(1'b1, "after a one-clock pulse");
    value = $signed(err);
    flag = err_flag;
    $display({"%s: one-clock pulse for P MSB 5 with the select moved to MSB 6: err %0d err_flag %b ",
              "(P MSB 5 reads %0d, MSB 6 %0d)"}, label, value, flag, expected_word(pin_trims(), 0, 5),
             expected_word(pin_trims(), 0, 6));
    check(answers - answers_before == 1, $sformatf("a one-clock pulse answered %0d words, expected 1",
                                                   answers - answers_before));
    check(flag, $sformatf("a one-clock pulse with the select moved returned err %0d without err_flag", value));
    wait_valid(1'b0, "after a one-clock pulse");
  endtask

  // test_en low for 40 ns between two words, falling phase ns after a rising edge
  task automatic short_low(input real phase, input int n);
    int first_side, first_msb, second_side, second_msb, first, second, expected, starts_before, rises_before;
    int cycles;
    bit flag, seen, expect_seen;
    first_side = n % 2;
    first_msb = 5 + n % 5;
    second_side = 1 - first_side;
    second_msb = 5 + (n + 2) % 5;
    expected = expected_word(pin_trims(), second_side, second_msb);
    check(expected != expected_word(pin_trims(), first_side, first_msb),
          $sformatf("case: %s MSB %0d and %s MSB %0d read the same word", side_name(first_side), first_msb,
                    side_name(second_side), second_msb));

    wait_valid(1'b0, "before a short low");
    @(negedge clk);
    test_side = first_side[0];
    test_sel = 3'(first_msb - 5);
    test_en = 1'b1;
    wait_valid(1'b1, "for the word before a short low");
    first = $signed(err);
    starts_before = starts;
    rises_before = busy_rises;

    @(posedge clk);
    #(phase);
    test_en = 1'b0;
    test_side = second_side[0];
    test_sel = 3'(second_msb - 5);
    #40;
    test_en = 1'b1;
    expect_seen = phase + 40.0 > PERIOD;

    cycles = 0;
    while (err_valid === 1'b1 && cycles < 40) begin
      @(negedge clk);
      cycles++;
    end
    seen = err_valid === 1'b0;
    if (seen) begin
      wait_valid(1'b1, "after a short low that was seen");
      second = $signed(err);
      flag = err_flag;
      check(second == expected && !flag && starts - starts_before == 1,
            $sformatf({"40 ns low at %0.1f ns after an edge: the tester read %0d (err_flag %b) after %0d words, ",
                       "expected %0d from one new word on %s MSB %0d"}, phase, second, flag,
                      starts - starts_before, expected, side_name(second_side), second_msb));
    end else begin
      check(err_valid === 1'b1 && $signed(err) == first && starts == starts_before && busy_rises == rises_before,
            $sformatf({"40 ns low at %0.1f ns after an edge, missed: err_valid %b, err %0d (was %0d), %0d words ",
                       "and %0d busy rises"}, phase, err_valid, $signed(err), first, starts - starts_before,
                      busy_rises - rises_before));
    end
    check(seen == expect_seen, $sformatf("40 ns low at %0.1f ns after an edge was %s, expected %s", phase,
                                         either(seen, "seen", "missed"), either(expect_seen, "seen", "missed")));
    $display("%s: 40 ns low at %0.1f ns after a rising edge %s", label, phase,
             either(seen, "seen, the new word read", "missed, err_valid held"));
    @(negedge clk);
    test_en = 1'b0;
    wait_valid(1'b0, "after a short low");
  endtask

  // A select that names no MSB
  task automatic refused_select(input int sel);
    int value, starts_before, rises_before;
    bit flag;
    starts_before = starts;
    rises_before = busy_rises;
    tester_word(sel % 2, sel, 1, value, flag);
    check(value == -128 && flag && starts == starts_before && busy_rises == rises_before,
          $sformatf("select %0d: err %0d err_flag %b, %0d words and %0d busy rises, expected -128, 1 and none",
                    sel, value, flag, starts - starts_before, busy_rises - rises_before));
  endtask

  // test_en high through a reset starts no word until it has been seen low
  task automatic enable_through_reset(input bit word_before);
    int value, starts_before, refusals_before, rises_before;
    bit flag;
    if (word_before) begin
      // The tester holds test_en high after reading a word
      @(negedge clk);
      test_side = 1'b1;
      test_sel = 3'd2;
      test_en = 1'b1;
      wait_valid(1'b1, "for the word before a reset");
    end
    @(negedge clk);
    rst_n = 1'b0;
    @(negedge clk);
    test_en = 1'b1;
    #1;
    check(err_valid === 1'b0 && busy === 1'b0 && err === 8'd0 && err_flag === 1'b0,
          $sformatf("in reset: err_valid %b busy %b err %0d err_flag %b, expected 0", err_valid, busy, $signed(err),
                    err_flag));
    @(negedge clk);
    rst_n = 1'b1;
    starts_before = starts;
    refusals_before = refusals;
    rises_before = busy_rises;
    repeat (40) @(negedge clk);
    check(starts == starts_before && refusals == refusals_before && busy_rises == rises_before
          && err_valid === 1'b0,
          $sformatf("test_en held high through a reset: %0d words and err_valid %b within 40 cycles of the release",
                    starts - starts_before, err_valid));
    tester_word(0, 3, 1, value, flag);
    check(value == expected_word(pin_trims(), 0, 8) && !flag,
          $sformatf("the first word after test_en was held through a reset reads %0d, expected %0d", value,
                    expected_word(pin_trims(), 0, 8)));
  endtask

  // A reset in the middle of a word
  task automatic reset_in_word();
    int value, answers_before, codes_before, cycles;
    bit flag;
    // A refused select leaves err and err_flag set before the reset
    tester_word(0, 6, 1, value, flag);
    @(negedge clk);
    test_side = 1'b1;
    test_sel = 3'd3;
    test_en = 1'b1;
    cycles = 0;
    while (busy !== 1'b1 && cycles < WAIT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    repeat (10) @(negedge clk);
    answers_before = answers;
    rst_n = 1'b0;
    test_en = 1'b0;
    #1;
    check(err === 8'd0 && err_flag === 1'b0 && err_valid === 1'b0 && busy === 1'b0,
          $sformatf("a reset in a word leaves err %0d err_flag %b err_valid %b busy %b, expected 0", $signed(err),
                    err_flag, err_valid, busy));
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    codes_before = codes_seen;
    repeat (40) @(negedge clk);
    check(answers == answers_before && err_valid === 1'b0 && codes_seen > codes_before,
          $sformatf("after a reset in a word: %0d answers, err_valid %b and %0d codes in 40 cycles",
                    answers - answers_before, err_valid, codes_seen - codes_before));
    tester_word(1, 3, 1, value, flag);
    check(value == expected_word(pin_trims(), 1, 8) && !flag,
          $sformatf("the word after a reset in a word reads %0d, expected %0d", value,
                    expected_word(pin_trims(), 1, 8)));
  endtask

  // Busy-polling tester with the shortest low time the handshake allows
  task automatic busy_poller();
    int value, previous, expected, waited;
    real raised, lowered;
    bit flag;
    tester_word(1, 4, 1, previous, flag);
    for (int side = 0; side < 2; side++)
      for (int k = 5; k < 10; k++) begin
        expected = expected_word(pin_trims(), side, k);
        check(expected != previous, $sformatf("case: %s MSB %0d reads the same word as the one before it",
                                              side_name(side), k));
        test_en = 1'b0;
        lowered = $realtime;
        test_side = side[0];
        test_sel = 3'(k - 5);
        waited = 0;
        while (err_valid !== 1'b0 && waited < WAIT_CYCLES * 125) begin
          #1;
          waited++;
        end
        if (valid_fall_time > lowered)
          note_latency(3, valid_fall_time - lowered);
        test_en = 1'b1;
        raised = $realtime;
        waited = 0;
        while (busy !== 1'b1 && waited < WAIT_CYCLES * 125) begin
          #1;
          waited++;
        end
        while (busy !== 1'b0 && waited < WAIT_CYCLES * 125) begin
          #1;
          waited++;
        end
        value = $signed(err);
        flag = err_flag;
        note_latency(0, busy_rise_time - raised);
        note_latency(1, valid_rise_time - raised);
        check(value == expected && !flag,
              $sformatf({"the busy-polling tester read %0d (err_flag %b) for %s MSB %0d, expected %0d, ",
                         "the word before read %0d"}, value, flag, side_name(side), k, expected, previous));
        previous = value;
      end
    test_en = 1'b0;
    wait_valid(1'b0, "after the busy-polling tester");
  endtask

  task automatic case_handshake();
    int value;
    bit flag;
    set_mid_trims();
    set_position(511.5 + offset_lsb());
    reset(3);
    wait_codes(2);
    tester_word(1, 4, 1, value, flag);

    pulse_with_moved_select();
    wait_codes(1);
    for (int n = 0; n < 8; n++)
      short_low(7.8 + 15.625 * n, n);
    for (int sel = 5; sel < 8; sel++)
      refused_select(sel);
    wait_codes(1);
    enable_through_reset(1'b0);
    enable_through_reset(1'b1);
    reset_in_word();
    busy_poller();
    wait_codes(2);
  endtask

  // Trims moved against the conversion sequence

  // Trims moved phase cycles and late ns after a sampling instant
  task automatic move_trims(input logic [59:0] trims, input int phase, input real late);
    logic [59:0] old_trims;
    real sampled_at, moved_at, retrack_due;
    int flight_code, new_code, retracks_before, cycles;
    bit tie, in_flight;
    wait_sampling();
    sampled_at = pending_time;
    repeat (phase) @(negedge clk);
    #(late);
    old_trims = pin_trims();
    set_trims(trims);
    moved_at = $realtime;
    retracks_before = retracks;
    in_flight = pending;
    reference_code(old_trims, vin_p, vin_n, flight_code, tie);
    reference_code(trims, vin_p, vin_n, new_code, tie);

    // Slot edges end cycles 0 and 1 at 14.5 and 15.5 cycles after a sampling instant
    retrack_due = sampled_at + (moved_at - sampled_at < 14.5 * PERIOD ? 14.5 : 15.5) * PERIOD;

    if (in_flight) begin
      cycles = 0;
      while (pending && cycles < WAIT_CYCLES) begin
        @(negedge clk);
        cycles++;
      end
      check(code == flight_code,
            $sformatf({"trims moved %0.1f ns after sampling: the conversion in flight reads %0d, expected %0d ",
                       "with the old trims (%0d with the new)"}, moved_at - sampled_at, code, flight_code,
                      new_code));
    end
    cycles = 0;
    do begin
      wait_sampling();
      cycles++;
    end while (pending_time < moved_at && cycles < 4);
    check(retracks == retracks_before + 1 && last_retrack == retrack_due
          && pending_time - retrack_due == LONG_TRACK,
          $sformatf({"trims moved %0.1f ns after sampling: %0d retracks, the last at %0.1f ns, ",
                     "expected one at %0.1f, then sampling at %0.1f ns"}, moved_at - sampled_at,
                    retracks - retracks_before, last_retrack, retrack_due, pending_time));
    check(pending_code == new_code && shadow == trims,
          $sformatf("trims moved %0.1f ns after sampling: the next conversion expects %0d, %0d with the new trims",
                    moved_at - sampled_at, pending_code, new_code));
  endtask

  task automatic case_trims();
    logic [59:0] planted, other;
    real second_move;
    int value, old_code, new_code;
    bit flag, tie;
    set_planted_trims();
    planted = pin_trims();
    check(trim_p[9] == 6'd32, $sformatf("case: trimp9 is %0d, not 32", trim_p[9]));
    set_position(512.5 + offset_lsb());
    reset(3);
    wait_codes(2);

    // trimp9 from 32 to 0 just after a sampling instant
    other = planted;
    other[6 * 4 +: 6] = 6'd0;
    reference_code(planted, vin_p, vin_n, old_code, tie);
    reference_code(other, vin_p, vin_n, new_code, tie);
    check(old_code != new_code, "case: trimp9 at 32 and at 0 give the same code");
    move_trims(other, 0, 5.0);
    $display({"%s: trimp9 32 to 0 just after a sampling instant: that conversion reads %0d with the old trims, ",
              "the next one %0d"}, label, old_code, new_code);

    // Trims moved at every phase of a conversion, back and forth between two sets
    other[30 + 6 * 2 +: 6] = 6'd20;
    other[6 * 0 +: 6] = 6'd30;
    other[30 + 6 * 4 +: 6] = 6'd50;
    for (int phase = 0; phase < 16; phase++)
      move_trims(phase % 2 ? other : planted, phase, 20.0 + 5.0 * (phase % 4));

    // A second move during the tracking that the first started restarts it
    check(pin_trims() == other, "case: the trims moved at every phase do not end on the second set");
    wait_sampling();
    repeat (13) @(negedge clk);
    #20;
    set_trims(planted);
    repeat (3) @(negedge clk);
    #20;
    set_trims(other);
    second_move = $realtime;
    wait_sampling();
    check(pending_time - next_rise(second_move) == LONG_TRACK,
          $sformatf("after a second move at %0.1f ns the conversion samples at %0.1f ns, expected %0.1f",
                    second_move, pending_time, next_rise(second_move) + LONG_TRACK));

    // Trims moved in a conversion's trials and a word started before the next tracking edge: the word takes them
    wait_sampling();
    repeat (2) @(negedge clk);
    set_trims(planted);
    tester_word(1, 3, 0, value, flag);
    check(value == expected_word(planted, 1, 8) && expected_word(planted, 1, 8) != expected_word(other, 1, 8),
          $sformatf({"trims moved before a word that starts in a conversion's trials: N MSB 8 reads %0d, ",
                     "expected %0d with the new trims (%0d with the old)"}, value, expected_word(planted, 1, 8),
                    expected_word(other, 1, 8)));
    set_trims(other);
    wait_codes(2);

    // Trims moved during a word: the word keeps the trims of its start
    fork
      tester_word(1, 3, 1, value, flag);
      begin
        wait (busy === 1'b1);
        repeat (5) @(negedge clk);
        set_trims(planted);
      end
    join
    check(value == expected_word(other, 1, 8) && expected_word(other, 1, 8) != expected_word(planted, 1, 8),
          $sformatf({"trims moved during a word on N MSB 8: it reads %0d, expected %0d with its start's trims ",
                     "(%0d with the new)"}, value, expected_word(other, 1, 8), expected_word(planted, 1, 8)));
    wait_codes(2);

    // Trims moved as the tester sees err_valid, so that the first tracking edge after the word takes them
    fork
      tester_word(0, 2, 1, value, flag);
      begin
        wait (err_valid === 1'b1);
        @(negedge clk);
        set_trims(other);
      end
    join
    wait_codes(2);
    tester_word(0, 4, 1, value, flag);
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
    for (int n = 0; n < LATENCIES; n++)
      latency_count[n] = 0;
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
    else if (name == "saturate") case_saturate();
    else if (name == "sequence") case_sequence();
    else if (name == "handshake") case_handshake();
    else if (name == "trims") case_trims();
    else $fatal(1, "logic_top: unknown case %s", name);

    repeat (4) @(negedge clk);
    check(driver_errors == 0, $sformatf("%0d driver rule violations or unknown outputs", driver_errors));
    check(lsb_errors == 0, $sformatf("%0d edges with tps_lsb out of step", lsb_errors));
    check(hold_errors == 0, $sformatf("%0d of %0d start edges with a driver on around them", hold_errors,
                                      hold_events));
    check(valid_errors == 0, $sformatf("%0d edges with err_valid off the handshake", valid_errors));
    check(busy_errors == 0, $sformatf("%0d edges with busy off the handshake", busy_errors));
    check(held_errors == 0, $sformatf("%0d edges where err or err_flag did not hold", held_errors));
    check(stray_frames == 0, $sformatf("%0d test frames with no word", stray_frames));
    for (int n = 0; n < LATENCIES; n++)
      if (latency_count[n] > 0)
        $display("latency %s: count %0d low %0.1f high %0.1f", latency_name(n), latency_count[n], latency_low[n],
                 latency_high[n]);
    $display("logic_top: case %s checks %0d failures %0d codes %0d words %0d", label, checks, failures, codes_seen,
             answers);
    $finish;
  end

  // Safety net in simulated time
  initial begin
    #20ms;
    $display("FAIL %s: simulation ran out of time", label);
    $display("logic_top: case %s checks %0d failures %0d codes %0d words %0d", label, checks, failures + 1,
             codes_seen, answers);
    $finish;
  end

endmodule
