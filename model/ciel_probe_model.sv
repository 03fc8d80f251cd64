`timescale 1ns/1ps

// Real-number model of the converter's analog side: sampler, array, reference drivers, comparator and VCMT.
// Each side's array is one top node with effective transfers from every bottom plate, which is exact for a
// linear array whose top and LSB nodes both float after the reset, so tps_lsb needs no model of its own.
// The sampler is a first-order lag whose time constant follows the input level, and the comparator adds
// offset, fresh noise, the preamplifier's memory and a decision delay. Parameters come from the text file
// named by +model_params=FILE, and the noise seed from +model_seed=N.

module ciel_probe_model (
    input  logic        tps,
    input  logic        tps_lsb,
    input  logic        smp,
    input  logic        cmp_clk,
    input  logic [25:0] smp_trimp,
    input  logic [25:0] smp_trimn,
    input  logic [37:0] up_p,
    input  logic [37:0] dn_p,
    input  logic [37:0] up_n,
    input  logic [37:0] dn_n,
    input  logic [63:0] vinp_bits,
    input  logic [63:0] vinn_bits,
    output logic        cmp
);

  localparam int ELEMENTS = 38;
  localparam int TERM = 10;
  localparam int HALF = 11;
  localparam int TRIM_BASE = 12;
  localparam int RONC_POINTS = 32;

  // Parameters
  real vref = 0.0;
  real vcm = 0.0;
  real hp [0:ELEMENTS-1];
  real hn [0:ELEMENTS-1];
  bit  hp_given [0:ELEMENTS-1];
  bit  hn_given [0:ELEMENTS-1];
  real offset = 0.0;
  real noise = 0.0;
  real ktc = 0.0;
  real memory = 0.0;
  real delay = 0.0;
  real vcmt_dev = 0.0;
  real ronc_level [0:1][0:RONC_POINTS-1];
  real ronc_tau [0:1][0:RONC_POINTS-1];
  int  ronc_count [0:1];
  bit  vref_given = 1'b0;
  bit  vcm_given = 1'b0;

  // Noise generator, a 64-bit xorshift so that runs repeat on any simulator
  longint unsigned state = 64'd1;

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 7;
    state ^= state << 17;
    return (real'(state >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gaussian();
    return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
  endfunction

  // Parameter file
  function automatic bit is_number(input string text);
    byte c;
    if (text.len() == 0)
      return 1'b0;
    for (int i = 0; i < text.len(); i++) begin
      c = text[i];
      if (!((c >= "0" && c <= "9") || c == "." || c == "-" || c == "+" || c == "e" || c == "E"))
        return 1'b0;
    end
    return 1'b1;
  endfunction

  task automatic load_params(input string file_name);
    int fd, tokens, line_number, index, side, start;
    string line, key, text;
    real value [0:2];
    real number;

    fd = $fopen(file_name, "r");
    if (fd == 0)
      $fatal(1, "ciel_probe_model: cannot open parameter file %s", file_name);

    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      // Words split by hand, because simulators disagree on what $sscanf returns at the end of a line
      tokens = 0;
      start = -1;
      for (int i = 0; i <= line.len(); i++) begin
        if (i == line.len() || line[i] == 8'd32 || line[i] == 8'd9 || line[i] == 8'd10 || line[i] == 8'd13) begin
          if (start >= 0) begin
            text = line.substr(start, i - 1);
            if (tokens == 0)
              key = text;
            else if (tokens > 3)
              $fatal(1, "ciel_probe_model: %s line %0d: too many values", file_name, line_number);
            else if (!is_number(text) || $sscanf(text, "%f", number) != 1)
              $fatal(1, "ciel_probe_model: %s line %0d: '%s' is not a number", file_name, line_number, text);
            else
              value[tokens - 1] = number;
            tokens++;
            start = -1;
          end
        end else if (start < 0) begin
          start = i;
        end
      end
      if (tokens == 0)
        continue;

      if (key == "hp" || key == "hn" || key == "roncp" || key == "roncn") begin
        if (tokens != 3)
          $fatal(1, "ciel_probe_model: %s line %0d: %s takes two values", file_name, line_number, key);
      end else if (tokens != 2) begin
        $fatal(1, "ciel_probe_model: %s line %0d: %s takes one value", file_name, line_number, key);
      end

      if (key == "vref") begin
        vref = value[0];
        vref_given = 1'b1;
      end else if (key == "vcm") begin
        vcm = value[0];
        vcm_given = 1'b1;
      end else if (key == "offset") begin
        offset = value[0];
      end else if (key == "noise") begin
        noise = value[0];
      end else if (key == "ktc") begin
        ktc = value[0];
      end else if (key == "memory") begin
        memory = value[0];
      end else if (key == "delay") begin
        delay = value[0];
      end else if (key == "vcmt_dev") begin
        vcmt_dev = value[0];
      end else if (key == "hp" || key == "hn") begin
        index = int'(value[0]);
        if (real'(index) != value[0] || index < 0 || index >= ELEMENTS)
          $fatal(1, "ciel_probe_model: %s line %0d: no element %g", file_name, line_number, value[0]);
        if (key == "hp") begin
          hp[index] = value[1];
          hp_given[index] = 1'b1;
        end else begin
          hn[index] = value[1];
          hn_given[index] = 1'b1;
        end
      end else if (key == "roncp" || key == "roncn") begin
        side = key == "roncp" ? 0 : 1;
        if (ronc_count[side] == RONC_POINTS)
          $fatal(1, "ciel_probe_model: %s line %0d: more than %0d %s lines", file_name, line_number,
                 RONC_POINTS, key);
        if (ronc_count[side] > 0 && value[0] <= ronc_level[side][ronc_count[side] - 1])
          $fatal(1, "ciel_probe_model: %s line %0d: %s levels must rise", file_name, line_number, key);
        if (value[1] < 0.0)
          $fatal(1, "ciel_probe_model: %s line %0d: negative %s delay", file_name, line_number, key);
        ronc_level[side][ronc_count[side]] = value[0];
        ronc_tau[side][ronc_count[side]] = value[1];
        ronc_count[side]++;
      end else begin
        $fatal(1, "ciel_probe_model: %s line %0d: unknown key %s", file_name, line_number, key);
      end
    end
    $fclose(fd);

    if (!vref_given || !vcm_given)
      $fatal(1, "ciel_probe_model: %s must set vref and vcm", file_name);
    for (int i = 0; i < ELEMENTS; i++)
      if (!hp_given[i] || !hn_given[i])
        $fatal(1, "ciel_probe_model: %s has no hp or hn for element %0d", file_name, i);
    if (noise < 0.0 || ktc < 0.0 || delay < 0.0)
      $fatal(1, "ciel_probe_model: %s: noise, ktc and delay must not be negative", file_name);
  endtask

  // Tracking time constant at an input level, interpolated and held at the ends of the table
  function automatic real tracking_tau(input int side, input real level);
    int n;
    real fraction;
    n = ronc_count[side];
    if (n == 0)
      return 0.0;
    if (level <= ronc_level[side][0])
      return ronc_tau[side][0];
    if (level >= ronc_level[side][n - 1])
      return ronc_tau[side][n - 1];
    for (int i = 1; i < n; i++)
      if (level < ronc_level[side][i]) begin
        fraction = (level - ronc_level[side][i - 1]) / (ronc_level[side][i] - ronc_level[side][i - 1]);
        return ronc_tau[side][i - 1] + fraction * (ronc_tau[side][i] - ronc_tau[side][i - 1]);
      end
    return ronc_tau[side][n - 1];
  endfunction

  initial begin
    string file_name;
    longint seed;
    for (int i = 0; i < ELEMENTS; i++) begin
      hp_given[i] = 1'b0;
      hn_given[i] = 1'b0;
    end
    ronc_count[0] = 0;
    ronc_count[1] = 0;
    if (!$value$plusargs("model_params=%s", file_name))
      $fatal(1, "ciel_probe_model: no +model_params=FILE");
    if (!$value$plusargs("model_seed=%d", seed))
      seed = 1;
    load_params(file_name);

    // Spread the seed over the state and warm the generator up
    state = 64'h9E3779B97F4A7C15 ^ (64'(seed) * 64'hBF58476D1CE4E5B9);
    if (state == 0)
      state = 64'h9E3779B97F4A7C15;
    repeat (16) void'(uniform());
  end

  // Inputs: each update ends a straight segment from the one before, so that a sine given every few ns
  // reaches the plates without the steps of a held input
  real vin [0:1];
  real vin_time [0:1];

  // Tracked plate voltage of each side, integrated up to track_time
  real track [0:1];
  real track_time [0:1];

  // Level of each floating plate, in units of VREF
  real held [0:1][0:ELEMENTS-1];

  // Sum of transfer times plate level, in units of VREF, at the last sampling instant and now
  real sampled_sum [0:1];
  real plate_sum [0:1];
  bit  plates_changed = 1'b1;
  real top_offset [0:1];

  initial begin
    for (int s = 0; s < 2; s++) begin
      vin[s] = 0.0;
      vin_time[s] = 0.0;
      track[s] = 0.0;
      track_time[s] = 0.0;
      sampled_sum[s] = 0.0;
      plate_sum[s] = 0.0;
      top_offset[s] = 0.0;
      for (int i = 0; i < ELEMENTS; i++)
        held[s][i] = 0.0;
    end
  end

  // First-order lag through a segment from level start to level stop, exact for a straight input, with the
  // time constant at the segment's middle level
  function automatic real lag(input int s, input real state, input real start, input real stop, input real span);
    real tau, slope, decay;
    if (span <= 0.0)
      return state;
    tau = tracking_tau(s, 0.5 * (start + stop));
    if (tau <= 0.0)
      return stop;
    slope = (stop - start) / span;
    decay = $exp(-span / tau);
    return stop - slope * tau + (state - start + slope * tau) * decay;
  endfunction

  // A new input value ends the segment from the last one
  task automatic update_input(input int s, input real value);
    real start, slope;
    slope = $realtime > vin_time[s] ? (value - vin[s]) / ($realtime - vin_time[s]) : 0.0;
    start = vin[s] + slope * (track_time[s] - vin_time[s]);
    track[s] = lag(s, track[s], start, value, $realtime - track_time[s]);
    track_time[s] = $realtime;
    vin[s] = value;
    vin_time[s] = $realtime;
  endtask

  // Between updates the plates are brought up to now with the input held at its last value
  task automatic advance(input int s);
    track[s] = lag(s, track[s], vin[s], vin[s], $realtime - track_time[s]);
    track_time[s] = $realtime;
  endtask

  always @(vinp_bits)
    update_input(0, $bitstoreal(vinp_bits));

  always @(vinn_bits)
    update_input(1, $bitstoreal(vinn_bits));

  // Elements on the input: bits and T with SMP, H never, trims with their own enables
  logic [ELEMENTS-1:0] sampling_p;
  logic [ELEMENTS-1:0] sampling_n;

  assign sampling_p = {smp_trimp, 1'b0, {TERM + 1{smp}}};
  assign sampling_n = {smp_trimn, 1'b0, {TERM + 1{smp}}};

  // A plate is at VREF while its up gate is low, at ground while its down gate is high, on the input while
  // it samples, and otherwise holds its last level. Tracking starts from the input itself: the settling
  // from the driven level is left out, because tracking lasts many time constants.
  logic [ELEMENTS-1:0] last_up [0:1];
  logic [ELEMENTS-1:0] last_dn [0:1];
  logic [ELEMENTS-1:0] last_sampling [0:1];

  initial begin
    for (int s = 0; s < 2; s++) begin
      last_up[s] = '1;
      last_dn[s] = '1;
      last_sampling[s] = '0;
    end
  end

  task automatic note_floating(input int s, input logic [ELEMENTS-1:0] up, input logic [ELEMENTS-1:0] dn,
                               input logic [ELEMENTS-1:0] sampling);
    logic [ELEMENTS-1:0] floating, newly;
    if (|(~up & dn))
      $error("ciel_probe_model: both drivers on, side %0d, elements %b", s, ~up & dn);
    floating = up & ~dn & ~sampling;
    newly = floating & ~(last_up[s] & ~last_dn[s] & ~last_sampling[s]);
    if (|newly) begin
      advance(s);
      for (int i = 0; i < ELEMENTS; i++)
        if (newly[i])
          held[s][i] = last_sampling[s][i] ? track[s] / vref : (last_up[s][i] ? 0.0 : 1.0);
    end
    last_up[s] = up;
    last_dn[s] = dn;
    last_sampling[s] = sampling;
  endtask

  always @(up_p or dn_p or sampling_p) begin
    note_floating(0, up_p, dn_p, sampling_p);
    plates_changed = 1'b1;
  end

  always @(up_n or dn_n or sampling_n) begin
    note_floating(1, up_n, dn_n, sampling_n);
    plates_changed = 1'b1;
  end

  // Sum over a side's plates of transfer times level, in units of VREF. With binary transfers and plates
  // at 0 or VREF both sides add up exactly, so a test word on an exact array breaks its ties the same way
  // in both frames.
  function automatic real side_sum(input int s);
    real sum, level;
    logic [ELEMENTS-1:0] up, dn, sampling;
    up = s == 0 ? up_p : up_n;
    dn = s == 0 ? dn_p : dn_n;
    sampling = s == 0 ? sampling_p : sampling_n;
    sum = 0.0;
    for (int i = 0; i < ELEMENTS; i++) begin
      if (sampling[i])
        level = track[s] / vref;
      else if (up[i] === 1'b0)
        level = 1.0;
      else if (dn[i] === 1'b1)
        level = 0.0;
      else
        level = held[s][i];
      sum += (s == 0 ? hp[i] : hn[i]) * level;
    end
    return sum;
  endfunction

  // Plate sums now, recomputed only after a driver or sample enable moved or while a plate tracks
  task automatic update_sums();
    if (plates_changed || (|sampling_p) || (|sampling_n)) begin
      advance(0);
      advance(1);
      plate_sum[0] = side_sum(0);
      plate_sum[1] = side_sum(1);
      plates_changed = 1'b0;
    end
  endtask

  // Sampling instant: the top plates open with their kT/C noise and VCMT's deviation
  always @(negedge tps) begin
    update_sums();
    for (int s = 0; s < 2; s++) begin
      sampled_sum[s] = plate_sum[s];
      top_offset[s] = vcm + vcmt_dev + ktc * gaussian();
    end
  end

  // Comparator
  real top_p = 0.0;
  real top_n = 0.0;
  real difference = 0.0;
  logic last_decision = 1'b0;
  logic decision;

  initial cmp = 1'b0;

  always @(posedge cmp_clk) begin
    real moved_p, moved_n;
    update_sums();
    moved_p = tps ? 0.0 : plate_sum[0] - sampled_sum[0];
    moved_n = tps ? 0.0 : plate_sum[1] - sampled_sum[1];
    top_p = tps ? vcm : top_offset[0] + vref * moved_p;
    top_n = tps ? vcm : top_offset[1] + vref * moved_n;
    difference = (tps ? 0.0 : top_offset[0] - top_offset[1]) + vref * (moved_p - moved_n) + offset
                 + noise * gaussian() + (last_decision ? memory : -memory);
    decision = difference > 0.0;
    last_decision = decision;
    cmp <= #(delay) decision;
  end

endmodule
