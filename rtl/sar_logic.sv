`timescale 1ns/1ps

// SAR controller for the split capacitor array, with the production test mode.
// A conversion is a 16-cycle slot: three cycles of tracking, ten trials from B9 down, the code in cycle 13
// and two spare cycles. After a reset or a test word the first slot tracks for five more cycles, so that
// VCMT settles from the charge the trims and the word leave. A rising edge of test_en starts a test word, which
// swaps one MSB against everything below it on one side and converts the residue on the other side's LSB
// node in two frames of opposite polarity, so the difference of the two residue codes is the weight error
// with the comparator offset removed.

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
    output logic        err_valid
);

  // Element order: B0..B9, T, H, then the trims R5_0..R5_4 up to R9_0..R9_5
  localparam int ELEMENTS = 38;
  localparam int TRIMS = 26;
  localparam int TERM = 10;
  localparam int HALF = 11;
  localparam int TRIM_BASE = 12;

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

  // Extra tracking cycles 27 to 31 ahead of the first slot after a reset or a word
  localparam logic [4:0] PRETRACK = 5'd27;

  // Trims start sampling only at the first clock edge after reset, so in reset every trim and H plate
  // is held at ground
  localparam logic [ELEMENTS-1:0] DN_RESET = {{TRIMS + 1{1'b1}}, 11'b0};

  function automatic int trim_width(input int msb);
    return msb == 9 ? 6 : 5;
  endfunction

  // Position of trim bit j of MSB k in the trim vectors
  function automatic int trim_index(input int msb, input int bit_index);
    return 5 * (msb - 5) + bit_index;
  endfunction

  // State
  logic        in_word;
  logic [4:0]  cycle;
  logic [9:0]  sar;
  logic [6:0]  residue;
  logic [6:0]  residue_a;
  logic        word_side;
  logic [2:0]  word_sel;
  logic [TRIMS-1:0] word_trimp;
  logic [TRIMS-1:0] word_trimn;
  logic        pending;
  logic        test_meta;
  logic        test_sync;
  logic        test_last;
  logic        tps_rise;
  logic        tps_lsb_rise;
  logic        tps_hold;
  logic        cmp_enable;
  logic        drive_hold;

  logic [TRIMS-1:0] trim_pins_p;
  logic [TRIMS-1:0] trim_pins_n;

  assign trim_pins_p = {trimp9, trimp8, trimp7, trimp6, trimp5};
  assign trim_pins_n = {trimn9, trimn8, trimn7, trimn6, trimn5};

  // Word requests
  logic request;
  logic word_done;
  logic word_start;

  assign request    = (test_sync & ~test_last) | pending;
  assign word_done  = in_word && cycle == 5'(WORD_END);
  assign word_start = request && (!in_word || word_done);

  // Next state
  logic        next_in_word;
  logic [4:0]  next_cycle;
  logic [9:0]  next_sar;
  logic [6:0]  next_residue;
  logic [6:0]  next_residue_a;
  logic        next_side;
  logic [2:0]  next_sel;
  logic [TRIMS-1:0] next_trimp;
  logic [TRIMS-1:0] next_trimn;
  logic [9:0]  next_code;
  logic        next_code_valid;
  logic [7:0]  next_err;
  logic        next_err_valid;
  logic        keep;
  int          trial;

  logic [9:0]  final_code;
  logic [6:0]  final_residue;

  // A residue trial is kept while the converting top plate stays below the tested one, so the sense of
  // cmp flips with the side
  assign keep          = cmp ^ word_side;
  assign final_code    = {sar[9:1], ~cmp};
  assign final_residue = {residue[6:1], keep};

  always_comb begin
    next_in_word    = word_start ? 1'b1 : (word_done ? 1'b0 : in_word);
    next_cycle      = word_start ? 5'd0 :
                      word_done ? PRETRACK :
                      (!in_word && cycle == 5'd15) ? 5'd0 : cycle + 5'd1;
    next_sar        = sar;
    next_residue    = residue;
    next_residue_a  = residue_a;
    next_side       = word_side;
    next_sel        = word_sel;
    next_trimp      = word_trimp;
    next_trimn      = word_trimn;
    next_code       = code;
    next_code_valid = 1'b0;
    next_err        = err;
    next_err_valid  = 1'b0;
    trial           = 0;

    if (word_start) begin
      next_sar     = '0;
      next_residue = RESIDUE_START;
      next_side    = test_side;
      next_sel     = test_sel;
      next_trimp   = trim_pins_p;
      next_trimn   = trim_pins_n;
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
      end

      if (int'(cycle) == B_LAST) begin
        next_err       = {1'b0, final_residue} - {1'b0, residue_a};
        next_err_valid = 1'b1;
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
    tested_trim      = next_side ? next_trimn : next_trimp;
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
            level_p[TRIM_BASE + trim_index(k, j)]  = level_p[k] & trim_pins_p[trim_index(k, j)];
            level_n[TRIM_BASE + trim_index(k, j)]  = level_n[k] & trim_pins_n[trim_index(k, j)];
            sample_p[TRIM_BASE + trim_index(k, j)] = next_smp & trim_pins_p[trim_index(k, j)];
            sample_n[TRIM_BASE + trim_index(k, j)] = next_smp & trim_pins_n[trim_index(k, j)];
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

  // Test enable synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      test_meta <= 1'b0;
      test_sync <= 1'b0;
      test_last <= 1'b0;
    end else begin
      test_meta <= test_en;
      test_sync <= test_meta;
      test_last <= test_sync;
    end
  end

  // Sequencer and outputs
  logic [ELEMENTS-1:0] up_p_level;
  logic [ELEMENTS-1:0] dn_p_level;
  logic [ELEMENTS-1:0] up_n_level;
  logic [ELEMENTS-1:0] dn_n_level;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      in_word    <= 1'b0;
      cycle      <= PRETRACK;
      sar        <= '0;
      residue    <= RESIDUE_START;
      residue_a  <= RESIDUE_START;
      word_side  <= 1'b0;
      word_sel   <= 3'd0;
      word_trimp <= '0;
      word_trimn <= '0;
      pending    <= 1'b0;
      tps_rise   <= 1'b1;
      tps_lsb_rise <= 1'b1;
      cmp_enable <= 1'b0;
      smp        <= 1'b1;
      smp_trimp  <= '0;
      smp_trimn  <= '0;
      up_p_level <= '1;
      up_n_level <= '1;
      dn_p_level <= DN_RESET;
      dn_n_level <= DN_RESET;
      code       <= '0;
      code_valid <= 1'b0;
      err        <= '0;
      err_valid  <= 1'b0;
    end else begin
      in_word    <= next_in_word;
      cycle      <= next_cycle;
      sar        <= next_sar;
      residue    <= next_residue;
      residue_a  <= next_residue_a;
      word_side  <= next_side;
      word_sel   <= next_sel;
      word_trimp <= next_trimp;
      word_trimn <= next_trimn;
      pending    <= request && !word_start;
      tps_rise   <= next_tps_rise;
      tps_lsb_rise <= next_tps_rise && !(next_in_word && int'(next_cycle) == B_RESET);
      cmp_enable <= next_cmp_enable;
      smp        <= next_smp;
      smp_trimp  <= sample_p[ELEMENTS-1:TRIM_BASE];
      smp_trimn  <= sample_n[ELEMENTS-1:TRIM_BASE];
      up_p_level <= ~level_p | sample_p;
      dn_p_level <= ~level_p & ~sample_p;
      up_n_level <= ~level_n | sample_n;
      dn_n_level <= ~level_n & ~sample_n;
      code       <= next_code;
      code_valid <= next_code_valid;
      err        <= next_err;
      err_valid  <= next_err_valid;
    end
  end

  // A word that starts while the array tracks drops SMP on the clock edge, while the sampler's wells are
  // still at the input. Every driver is then held off from the falling edge before that rising edge to the
  // falling edge after it, so the wells are back at the rails before any plate is driven.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      drive_hold <= 1'b0;
    else
      drive_hold <= word_start && smp;
  end

  assign up_p = up_p_level | {ELEMENTS{drive_hold}};
  assign dn_p = dn_p_level & ~{ELEMENTS{drive_hold}};
  assign up_n = up_n_level | {ELEMENTS{drive_hold}};
  assign dn_n = dn_n_level & ~{ELEMENTS{drive_hold}};

  // TPS opens on the falling edge of the last reset cycle. It stays closed when a word starts at the next
  // rising edge, so that an abandoned conversion still leaves the word its full reset.
  logic tps_last;

  assign tps_last = in_word ? (int'(cycle) == WORD_RESET - 1 || int'(cycle) == B_RESET) : cycle == 5'd2;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      tps_hold <= 1'b1;
    else
      tps_hold <= !(tps_rise && tps_last && !word_start);
  end

  // The two terms change on opposite clock edges, so neither output can glitch
  assign tps     = tps_rise & tps_hold;
  assign tps_lsb = tps_lsb_rise & tps_hold;
  assign cmp_clk = cmp_enable & ~clk;

endmodule
