`timescale 1ns/1ps

// SAR controller for the split capacitor array, with the production test mode.
// A conversion is a 16-cycle slot: three cycles of tracking, ten trials from B9 down, the code in cycle 13
// and two spare cycles. A synchronised rising edge of test_en runs one test word, which swaps one MSB
// against everything below it on one side and converts the residue on the other side's LSB node in two
// frames of opposite polarity, so the difference of the two residue codes is the weight error with the
// comparator offset removed. The word hands back err on a four-phase handshake with err_valid and flags
// any word that a tester must not trim from.

module sar_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    input  logic        test_en,
    input  logic        test_side,
    input  logic [2:0]  test_sel,
    input  logic [4:0]  trimp5,
    input  logic [4:0]  trimp6,
    input  logic [4:0]  trimp7,
    input  logic [4:0]  trimp8,
    input  logic [5:0]  trimp9,
    input  logic [4:0]  trimn5,
    input  logic [4:0]  trimn6,
    input  logic [4:0]  trimn7,
    input  logic [4:0]  trimn8,
    input  logic [5:0]  trimn9,
    output logic        tps,
    output logic        tps_lsb,
    output logic        cmp_clk,
    output logic        smp,
    output logic [25:0] smp_trimp,
    output logic [25:0] smp_trimn,
    output logic [37:0] up_p,
    output logic [37:0] dn_p,
    output logic [37:0] up_n,
    output logic [37:0] dn_n,
    output logic [9:0]  code,
    output logic        code_valid,
    output logic [7:0]  err,
    output logic        err_valid,
    output logic        err_flag,
    output logic        busy
);

  // Element order: B0..B9, T, H, then the trims R5_0..R5_4 up to R9_0..R9_5
  localparam int ELEMENTS = 38;
  localparam int TRIMS = 26;
  localparam int TERM = 10;
  localparam int HALF = 11;
  localparam int TRIM_BASE = 12;
  localparam int BASE = 12;

  // R8_4, R9_4 and R9_5 also make the residue's 32-unit top step on the converting side of a word
  localparam int STEP_R8_4 = 19;
  localparam int STEP_R9_4 = 24;
  localparam int STEP_R9_5 = 25;

  // Test word: frame A resets for WORD_RESET cycles, decides seven residue bits, frame B resets the top
  // plates for half a cycle and decides seven more. The long first reset lets VCMT recover from the
  // abandoned conversion. Frame B leaves the LSB nodes floating (tps_lsb stays low), because resetting
  // them would dump the swap's common-mode charge into VCMT, and a linear array measures the same swap
  // either way.
  localparam int WORD_RESET = 8;
  localparam int A_FIRST = WORD_RESET;
  localparam int A_LAST = A_FIRST + 6;
  localparam int B_RESET = A_LAST + 1;
  localparam int B_FIRST = B_RESET + 1;
  localparam int B_LAST = B_FIRST + 6;
  localparam int WORD_END = B_LAST + 1;

  localparam logic [6:0] RESIDUE_START = 7'b1000000;

  // Extra tracking cycles 27 to 31 ahead of the first slot after a reset, a word or a trim change
  localparam logic [4:0] PRETRACK = 5'd27;

  // No word can read -128, so a refused select returns it
  localparam logic [7:0] ERR_REFUSED = 8'h80;

  function automatic int trim_width(input int msb);
    return msb == 9 ? 6 : 5;
  endfunction

  // Position of trim bit j of MSB k in the trim vectors
  function automatic int trim_index(input int msb, input int bit_index);
    return 5 * (msb - 5) + bit_index;
  endfunction

  function automatic bit is_step(input int index);
    return index == STEP_R8_4 || index == STEP_R9_4 || index == STEP_R9_5;
  endfunction

  function automatic logic end_code(input logic [6:0] residue_code);
    return residue_code == 7'd0 || residue_code == 7'd127;
  endfunction

  // Reset: asserted at once, released through two flops
  logic reset_meta;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end
  end

  // test_en synchroniser. It leaves reset high, so a test_en held high through a reset is no edge.
  logic test_meta;
  logic test_sync;
  logic test_last;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      test_meta <= 1'b1;
      test_sync <= 1'b1;
      test_last <= 1'b1;
    end else begin
      test_meta <= test_en;
      test_sync <= test_meta;
      test_last <= test_sync;
    end
  end

  // State
  logic        in_word;
  logic [4:0]  cycle;
  logic [9:0]  sar;
  logic [6:0]  residue;
  logic [6:0]  residue_a;
  logic        word_side;
  logic [2:0]  word_sel;
  logic        saturated;
  logic        broken;
  logic [TRIMS-1:0] shadow_p;
  logic [TRIMS-1:0] shadow_n;
  logic        tps_rise;
  logic        tps_lsb_rise;
  logic        tps_hold;
  logic        cmp_enable;
  logic        drive_hold;
  logic        word_mask_late;

  logic [TRIMS-1:0] trim_pins_p;
  logic [TRIMS-1:0] trim_pins_n;

  assign trim_pins_p = {trimp9, trimp8, trimp7, trimp6, trimp5};
  assign trim_pins_n = {trimn9, trimn8, trimn7, trimn6, trimn5};

  // Requests. A rising edge during a word starts nothing; the fall before it has already broken that word.
  logic request;
  logic word_start;
  logic run_word;
  logic refuse;
  logic word_done;
  logic tracking;
  logic trims_moved;
  logic retrack;
  logic shadow_load;

  assign request     = test_sync & ~test_last;
  assign word_start  = request && !in_word;
  assign run_word    = word_start && test_sel <= 3'd4;
  assign refuse      = word_start && test_sel > 3'd4;
  assign word_done   = in_word && cycle == 5'(WORD_END);

  // The trims are taken while the array tracks with the next cycle tracking too, where every MSB's gates
  // hold still, and at a word's start. A change restarts the eight cycles of tracking.
  assign tracking    = !in_word && (cycle <= 5'd1 || cycle >= PRETRACK);
  assign trims_moved = {trim_pins_p, trim_pins_n} != {shadow_p, shadow_n};
  assign retrack     = tracking && trims_moved && !word_start;
  assign shadow_load = run_word || retrack;

  // Next state
  logic        next_in_word;
  logic [4:0]  next_cycle;
  logic [9:0]  next_sar;
  logic [6:0]  next_residue;
  logic [6:0]  next_residue_a;
  logic        next_side;
  logic [2:0]  next_sel;
  logic        next_saturated;
  logic        next_broken;
  logic [TRIMS-1:0] next_shadow_p;
  logic [TRIMS-1:0] next_shadow_n;
  logic [9:0]  next_code;
  logic        next_code_valid;
  logic [7:0]  next_err;
  logic        next_err_valid;
  logic        next_err_flag;
  logic        next_busy;
  logic        keep;
  logic        broken_now;
  int          trial;

  logic [9:0]  final_code;
  logic [6:0]  final_residue;

  // A residue trial is kept while the converting top plate stays below the tested one, so the sense of
  // cmp flips with the side
  assign keep          = cmp ^ word_side;
  assign final_code    = {sar[9:1], ~cmp};
  assign final_residue = {residue[6:1], keep};

  // A word is broken when test_en falls or the select moves before err_valid
  assign broken_now = broken || !test_sync || {test_side, test_sel} != {word_side, word_sel};

  assign next_shadow_p = shadow_load ? trim_pins_p : shadow_p;
  assign next_shadow_n = shadow_load ? trim_pins_n : shadow_n;

  always_comb begin
    next_in_word    = run_word ? 1'b1 : (word_done ? 1'b0 : in_word);
    next_cycle      = run_word ? 5'd0 :
                      (refuse || word_done || retrack) ? PRETRACK :
                      (!in_word && cycle == 5'd15) ? 5'd0 : cycle + 5'd1;
    next_sar        = sar;
    next_residue    = residue;
    next_residue_a  = residue_a;
    next_side       = word_side;
    next_sel        = word_sel;
    next_saturated  = saturated;
    next_broken     = broken;
    next_code       = code;
    next_code_valid = 1'b0;
    next_err        = err;
    next_err_valid  = err_valid && test_sync;
    next_err_flag   = err_flag;
    next_busy       = busy;
    trial           = 0;

    if (run_word) begin
      next_sar       = '0;
      next_residue   = RESIDUE_START;
      next_side      = test_side;
      next_sel       = test_sel;
      next_saturated = 1'b0;
      next_broken    = 1'b0;
      next_busy      = 1'b1;
    end else if (refuse) begin
      next_sar       = '0;
      next_err       = ERR_REFUSED;
      next_err_flag  = 1'b1;
      next_err_valid = 1'b1;
    end else if (!in_word) begin
      // Conversion trials
      if (cycle == 5'd2) begin
        next_sar = 10'b10_0000_0000;
      end else if (cycle >= 5'd3 && cycle <= 5'd12) begin
        trial = 12 - int'(cycle);
        next_sar[trial] = ~cmp;
        if (trial > 0)
          next_sar[trial - 1] = 1'b1;
      end else if (cycle == 5'd15) begin
        next_sar = '0;
      end

      if (cycle == 5'd12) begin
        next_code       = final_code;
        next_code_valid = 1'b1;
      end
    end else begin
      next_broken = broken_now;

      // Residue trials of frames A and B
      if ((int'(cycle) >= A_FIRST && int'(cycle) <= A_LAST) ||
          (int'(cycle) >= B_FIRST && int'(cycle) <= B_LAST)) begin
        trial = (int'(cycle) <= A_LAST) ? A_LAST - int'(cycle) : B_LAST - int'(cycle);
        next_residue[trial] = keep;
        if (trial > 0)
          next_residue[trial - 1] = 1'b1;
      end

      if (int'(cycle) == A_LAST) begin
        next_residue_a = final_residue;
        next_residue   = RESIDUE_START;
        next_saturated = end_code(final_residue);
      end

      if (int'(cycle) == B_LAST) begin
        next_err       = {1'b0, final_residue} - {1'b0, residue_a};
        next_err_valid = 1'b1;
        next_err_flag  = saturated || end_code(final_residue) || broken_now;
        next_busy      = 1'b0;
      end
    end
  end

  // Element levels and sample enables for the next cycle
  logic [ELEMENTS-1:0] level_p;
  logic [ELEMENTS-1:0] level_n;
  logic [ELEMENTS-1:0] sample_p;
  logic [ELEMENTS-1:0] sample_n;
  logic                next_smp;
  logic                next_tps_rise;
  logic                next_cmp_enable;

  logic [ELEMENTS-1:0] tested_level;
  logic [ELEMENTS-1:0] converting_level;

  // Converting side: the residue on its own LSB node, everything else at ground. The residue's top bit is
  // 32 whole units of that side's trims (R9_5, R9_4 and R8_4 together), then B4..B0 and H.
  assign converting_level = {next_residue[6], next_residue[6], 4'b0, next_residue[6], 19'b0, next_residue[0],
                             6'b0, next_residue[5:1]};
  logic [TRIMS-1:0]    tested_trim;
  logic                msb_high;
  int                  tested_msb;

  always_comb begin
    level_p  = '0;
    level_n  = '0;
    sample_p = '0;
    sample_n = '0;
    tested_level     = '0;
    tested_trim      = next_side ? next_shadow_n : next_shadow_p;
    tested_msb       = 5 + int'(next_sel);
    msb_high         = int'(next_cycle) < WORD_RESET || int'(next_cycle) >= B_FIRST;

    next_smp        = !next_in_word && (next_cycle <= 5'd2 || next_cycle >= PRETRACK);
    next_tps_rise   = next_in_word ? (int'(next_cycle) < WORD_RESET || int'(next_cycle) == B_RESET)
                                   : (next_cycle <= 5'd2 || next_cycle >= PRETRACK);
    next_cmp_enable = next_in_word ? ((int'(next_cycle) >= A_FIRST && int'(next_cycle) <= A_LAST) ||
                                      (int'(next_cycle) >= B_FIRST && int'(next_cycle) <= B_LAST))
                                   : (next_cycle >= 5'd3 && next_cycle <= 5'd12);

    if (!next_in_word) begin
      // Conversion: N takes the inverse bit levels once tracking ends
      for (int i = 0; i < 10; i++) begin
        level_p[i] = next_sar[i];
        level_n[i] = !next_smp && !next_sar[i];
      end
      sample_p[9:0]  = {10{next_smp}};
      sample_n[9:0]  = {10{next_smp}};
      sample_p[TERM] = next_smp;
      sample_n[TERM] = next_smp;

      for (int k = 5; k < 10; k++) begin
        for (int j = 0; j < 6; j++) begin
          if (j < trim_width(k)) begin
            level_p[TRIM_BASE + trim_index(k, j)]  = level_p[k] & next_shadow_p[trim_index(k, j)];
            level_n[TRIM_BASE + trim_index(k, j)]  = level_n[k] & next_shadow_n[trim_index(k, j)];
            sample_p[TRIM_BASE + trim_index(k, j)] = next_smp & next_shadow_p[trim_index(k, j)];
            sample_n[TRIM_BASE + trim_index(k, j)] = next_smp & next_shadow_n[trim_index(k, j)];
          end
        end
      end
    end else begin
      // Tested side: the MSB with its trim at mid-code against the lower group with the written trims
      for (int i = 0; i < 10; i++) begin
        if (i == tested_msb)
          tested_level[i] = msb_high;
        else if (i < tested_msb)
          tested_level[i] = !msb_high;
      end
      tested_level[TERM] = !msb_high;

      for (int k = 5; k < 10; k++) begin
        for (int j = 0; j < 6; j++) begin
          if (j < trim_width(k) && k == tested_msb)
            tested_level[TRIM_BASE + trim_index(k, j)] = (j == trim_width(k) - 1) && msb_high;
          else if (j < trim_width(k) && k < tested_msb)
            tested_level[TRIM_BASE + trim_index(k, j)] = tested_trim[trim_index(k, j)] && !msb_high;
        end
      end

      level_p = next_side ? converting_level : tested_level;
      level_n = next_side ? tested_level : converting_level;
    end
  end

  // Driver registers: B0..B9, T and H, and the three top-step trims. The other trims follow their MSB's
  // registers through a mask (below).
  logic [BASE-1:0] up_p_base, dn_p_base, up_n_base, dn_n_base;
  logic [2:0]      up_p_step, dn_p_step, up_n_step, dn_n_step, smp_p_step, smp_n_step;

  function automatic logic [2:0] steps(input logic [ELEMENTS-1:0] vector);
    return {vector[TRIM_BASE + STEP_R9_5], vector[TRIM_BASE + STEP_R9_4], vector[TRIM_BASE + STEP_R8_4]};
  endfunction

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      in_word      <= 1'b0;
      cycle        <= PRETRACK;
      sar          <= '0;
      tps_rise     <= 1'b1;
      tps_lsb_rise <= 1'b1;
      cmp_enable   <= 1'b0;
      smp          <= 1'b1;
      // In reset every trim and H sits at ground, and every other plate tracks
      up_p_base    <= '1;
      up_n_base    <= '1;
      dn_p_base    <= BASE'(1) << HALF;
      dn_n_base    <= BASE'(1) << HALF;
      up_p_step    <= '1;
      up_n_step    <= '1;
      dn_p_step    <= '1;
      dn_n_step    <= '1;
      smp_p_step   <= '0;
      smp_n_step   <= '0;
      code_valid   <= 1'b0;
      err_valid    <= 1'b0;
      busy         <= 1'b0;
    end else begin
      in_word      <= next_in_word;
      cycle        <= next_cycle;
      sar          <= next_sar;
      tps_rise     <= next_tps_rise;
      tps_lsb_rise <= next_tps_rise && !(next_in_word && int'(next_cycle) == B_RESET);
      cmp_enable   <= next_cmp_enable;
      smp          <= next_smp;
      up_p_base    <= (~level_p[BASE-1:0]) | sample_p[BASE-1:0];
      dn_p_base    <= (~level_p[BASE-1:0]) & ~sample_p[BASE-1:0];
      up_n_base    <= (~level_n[BASE-1:0]) | sample_n[BASE-1:0];
      dn_n_base    <= (~level_n[BASE-1:0]) & ~sample_n[BASE-1:0];
      up_p_step    <= ~steps(level_p) | steps(sample_p);
      dn_p_step    <= ~steps(level_p) & ~steps(sample_p);
      up_n_step    <= ~steps(level_n) | steps(sample_n);
      dn_n_step    <= ~steps(level_n) & ~steps(sample_n);
      smp_p_step   <= steps(sample_p);
      smp_n_step   <= steps(sample_n);
      code_valid   <= next_code_valid;
      err_valid    <= next_err_valid;
      busy         <= next_busy;
    end
  end

  // Registers that hold across cycles are clocked only when they load
  logic shadow_clk;
  logic word_clk;
  logic code_clk;
  logic err_clk;

  clock_gate shadow_gate (.clk, .enable(shadow_load), .gated_clk(shadow_clk));
  clock_gate word_gate (.clk, .enable(run_word || in_word), .gated_clk(word_clk));
  clock_gate code_gate (.clk, .enable(next_code_valid), .gated_clk(code_clk));
  clock_gate err_gate (.clk, .enable(refuse || (in_word && int'(cycle) == B_LAST)), .gated_clk(err_clk));

  always_ff @(posedge shadow_clk or negedge reset_n) begin
    if (!reset_n) begin
      shadow_p <= '0;
      shadow_n <= '0;
    end else begin
      shadow_p <= next_shadow_p;
      shadow_n <= next_shadow_n;
    end
  end

  always_ff @(posedge word_clk or negedge reset_n) begin
    if (!reset_n) begin
      residue   <= RESIDUE_START;
      residue_a <= RESIDUE_START;
      word_side <= 1'b0;
      word_sel  <= 3'd0;
      saturated <= 1'b0;
      broken    <= 1'b0;
    end else begin
      residue   <= next_residue;
      residue_a <= next_residue_a;
      word_side <= next_side;
      word_sel  <= next_sel;
      saturated <= next_saturated;
      broken    <= next_broken;
    end
  end

  always_ff @(posedge code_clk or negedge reset_n) begin
    if (!reset_n)
      code <= '0;
    else
      code <= next_code;
  end

  always_ff @(posedge err_clk or negedge reset_n) begin
    if (!reset_n) begin
      err      <= '0;
      err_flag <= 1'b0;
    end else begin
      err      <= next_err;
      err_flag <= next_err_flag;
    end
  end

  // Every word start holds every driver off from the falling edge before it to the falling edge after it.
  // A word that drops SMP while the array tracks then leaves the sampler's wells time to return to the
  // rails before any plate is driven, and the trim masks change under the hold.
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      drive_hold <= 1'b0;
    else
      drive_hold <= word_start;
  end

  // The tested MSB keeps its mid-code trim mask until the falling edge after the word, when its gates
  // already track
  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      word_mask_late <= 1'b0;
    else
      word_mask_late <= in_word;
  end

  // Driver outputs. A trim element's gates are its MSB's gates ORed with the inverse of its mask, so a
  // disabled trim sits at ground and an enabled one moves with its MSB. This is glitch-free because a mask
  // changes only where its trim's gates cannot move with it: the shadow loads in tracking, where every MSB
  // gate is still, or at a word's start, where drive_hold pins every gate off, and the word's mid-code
  // mask leaves on the falling edge after the word, when the MSBs track. Each gate then moves once.
  logic [BASE-1:0] up_p_gate, dn_p_gate, up_n_gate, dn_n_gate;
  logic [37:0] up_p_out, dn_p_out, up_n_out, dn_n_out;
  logic [25:0] smp_p_out, smp_n_out;
  logic [TRIMS-1:0] mask_p, mask_n;
  logic        word_mask;

  assign word_mask = in_word | word_mask_late;

  always_comb begin
    mask_p = '0;
    mask_n = '0;
    for (int k = 5; k < 10; k++)
      for (int j = 0; j < 6; j++)
        if (j < trim_width(k)) begin
          mask_p[trim_index(k, j)] = (word_mask && !word_side && k == 5 + int'(word_sel))
                                     ? (j == trim_width(k) - 1) : shadow_p[trim_index(k, j)];
          mask_n[trim_index(k, j)] = (word_mask && word_side && k == 5 + int'(word_sel))
                                     ? (j == trim_width(k) - 1) : shadow_n[trim_index(k, j)];
        end
  end

  assign up_p_gate = up_p_base | {BASE{drive_hold}};
  assign dn_p_gate = dn_p_base & ~{BASE{drive_hold}};
  assign up_n_gate = up_n_base | {BASE{drive_hold}};
  assign dn_n_gate = dn_n_base & ~{BASE{drive_hold}};

  always_comb begin
    up_p_out = {{TRIMS{1'b1}}, up_p_gate};
    dn_p_out = {{TRIMS{1'b1}}, dn_p_gate};
    up_n_out = {{TRIMS{1'b1}}, up_n_gate};
    dn_n_out = {{TRIMS{1'b1}}, dn_n_gate};
    smp_p_out = '0;
    smp_n_out = '0;

    for (int k = 5; k < 10; k++)
      for (int j = 0; j < 6; j++)
        if (j < trim_width(k) && !is_step(trim_index(k, j))) begin
          up_p_out[TRIM_BASE + trim_index(k, j)] = ~mask_p[trim_index(k, j)] | up_p_gate[k];
          dn_p_out[TRIM_BASE + trim_index(k, j)] = (~mask_p[trim_index(k, j)] | dn_p_gate[k]) & ~drive_hold;
          up_n_out[TRIM_BASE + trim_index(k, j)] = ~mask_n[trim_index(k, j)] | up_n_gate[k];
          dn_n_out[TRIM_BASE + trim_index(k, j)] = (~mask_n[trim_index(k, j)] | dn_n_gate[k]) & ~drive_hold;
          smp_p_out[trim_index(k, j)] = smp & mask_p[trim_index(k, j)] & ~drive_hold;
          smp_n_out[trim_index(k, j)] = smp & mask_n[trim_index(k, j)] & ~drive_hold;
        end

    {up_p_out[TRIM_BASE + STEP_R9_5], up_p_out[TRIM_BASE + STEP_R9_4], up_p_out[TRIM_BASE + STEP_R8_4]} =
        up_p_step | {3{drive_hold}};
    {dn_p_out[TRIM_BASE + STEP_R9_5], dn_p_out[TRIM_BASE + STEP_R9_4], dn_p_out[TRIM_BASE + STEP_R8_4]} =
        dn_p_step & ~{3{drive_hold}};
    {up_n_out[TRIM_BASE + STEP_R9_5], up_n_out[TRIM_BASE + STEP_R9_4], up_n_out[TRIM_BASE + STEP_R8_4]} =
        up_n_step | {3{drive_hold}};
    {dn_n_out[TRIM_BASE + STEP_R9_5], dn_n_out[TRIM_BASE + STEP_R9_4], dn_n_out[TRIM_BASE + STEP_R8_4]} =
        dn_n_step & ~{3{drive_hold}};
    {smp_p_out[STEP_R9_5], smp_p_out[STEP_R9_4], smp_p_out[STEP_R8_4]} = smp_p_step;
    {smp_n_out[STEP_R9_5], smp_n_out[STEP_R9_4], smp_n_out[STEP_R8_4]} = smp_n_step;
  end

  assign up_p = up_p_out;
  assign dn_p = dn_p_out;
  assign up_n = up_n_out;
  assign dn_n = dn_n_out;
  assign smp_trimp = smp_p_out;
  assign smp_trimn = smp_n_out;

  // TPS opens on the falling edge of the last reset cycle. It stays closed when a word starts at the next
  // rising edge, so that an abandoned conversion still leaves the word its full reset.
  logic tps_last;

  assign tps_last = in_word ? (int'(cycle) == WORD_RESET - 1 || int'(cycle) == B_RESET) : cycle == 5'd2;

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n)
      tps_hold <= 1'b1;
    else
      tps_hold <= !(tps_rise && tps_last && !word_start);
  end

  // The two terms change on opposite clock edges, so neither output can glitch
  assign tps     = tps_rise & tps_hold;
  assign tps_lsb = tps_lsb_rise & tps_hold;

  // CMPCLK is the inverted clock through the library's clock gate, so the comparator clocks on the falling
  // edge of each decision cycle. The gate's latch holds no known state until the clock first opens it, so
  // the reset blocks its output.
  logic clk_inverted;
  logic cmp_clk_gated;

  assign clk_inverted = ~clk;

  clock_gate cmp_gate (.clk(clk_inverted), .enable(cmp_enable), .gated_clk(cmp_clk_gated));

  assign cmp_clk = cmp_clk_gated & reset_n;

endmodule
