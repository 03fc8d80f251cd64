`timescale 1ns/1ps

// Model bench: sar_logic on the real-number model, with the production tester, a slow ramp and a sine
module model_top;

  localparam real PERIOD = 125.0;
  localparam real INPUT_CM = 0.6;

  // Run settings
  real    vref = 1.2;
  int     ramp_hits = 20;
  real    ramp_margin = 4.0;
  int     sine_points = 4096;
  int     sine_cycles = 2039;
  real    sine_dbfs = -0.5;
  real    sine_step = 6.25;
  string  ramp_file = "ramp.codes";
  string  sine_file = "sine.codes";
  string  dc_file = "dc.inputs";
  string  dc_codes = "dc.codes";
  string  stage = "all";

  initial begin
    void'($value$plusargs("vref=%f", vref));
    void'($value$plusargs("ramp_hits=%d", ramp_hits));
    void'($value$plusargs("ramp_margin=%f", ramp_margin));
    void'($value$plusargs("sine_points=%d", sine_points));
    void'($value$plusargs("sine_cycles=%d", sine_cycles));
    void'($value$plusargs("sine_dbfs=%f", sine_dbfs));
    void'($value$plusargs("sine_step=%f", sine_step));
    void'($value$plusargs("ramp_file=%s", ramp_file));
    void'($value$plusargs("sine_file=%s", sine_file));
    void'($value$plusargs("dc_file=%s", dc_file));
    void'($value$plusargs("dc_codes=%s", dc_codes));
    void'($value$plusargs("stage=%s", stage));
  end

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
  logic [63:0] vinp_bits;
  logic [63:0] vinn_bits;

  sar_logic logic_core (
    .clk, .rst_n, .cmp, .test_en, .test_side, .test_sel,
    .trimp5(trim_p[5][4:0]), .trimp6(trim_p[6][4:0]), .trimp7(trim_p[7][4:0]), .trimp8(trim_p[8][4:0]),
    .trimp9(trim_p[9]),
    .trimn5(trim_n[5][4:0]), .trimn6(trim_n[6][4:0]), .trimn7(trim_n[7][4:0]), .trimn8(trim_n[8][4:0]),
    .trimn9(trim_n[9]),
    .tps, .tps_lsb, .cmp_clk, .smp, .smp_trimp, .smp_trimn, .up_p, .dn_p, .up_n, .dn_n,
    .code, .code_valid, .err, .err_valid, .err_flag, .busy
  );

  ciel_probe_model analog (
    .tps, .tps_lsb, .smp, .cmp_clk, .smp_trimp, .smp_trimn, .up_p, .dn_p, .up_n, .dn_n,
    .vinp_bits, .vinn_bits, .cmp
  );

  always #(PERIOD / 2) clk = ~clk;

  // Differential input
  real difference = 0.0;

  task automatic set_input(input real value);
    difference = value;
    vinp_bits = $realtobits(INPUT_CM + value / 2.0);
    vinn_bits = $realtobits(INPUT_CM - value / 2.0);
  endtask

  initial set_input(0.0);

  // Tester
  task automatic next_code(output int value);
    int cycles = 0;
    do begin
      @(negedge clk);
      cycles++;
    end while (!code_valid && cycles < 64);
    if (!code_valid)
      $fatal(1, "model_top: code_valid never came");
    value = code;
  endtask

  // Four-phase handshake: the selection is set and test_en raised while err_valid is low, and test_en
  // falls once err is read. The tester never uses a flagged word, so one stops the run.
  task automatic run_word(input logic side, input int k, output int value);
    int cycles = 0;
    test_side = side;
    test_sel = 3'(k - 5);
    @(negedge clk);
    test_en = 1'b1;
    do begin
      @(negedge clk);
      cycles++;
    end while (!err_valid && cycles < 64);
    if (!err_valid)
      $fatal(1, "model_top: err_valid never came");
    value = $signed(err);
    if (err_flag)
      $fatal(1, "model_top: flagged word on %s MSB %0d, err %0d", side ? "N" : "P", k, value);
    test_en = 1'b0;
    cycles = 0;
    do begin
      @(negedge clk);
      cycles++;
    end while (err_valid && cycles < 8);
    if (err_valid)
      $fatal(1, "model_top: err_valid stayed high after test_en fell");
  endtask

  // The production program's words: tester::WORDS on one MSB, as a list
  task automatic read_words(input logic side, input int k, output int sum, output string values);
    int value;
    sum = 0;
    values = "";
    for (int n = 0; n < tester::WORDS; n++) begin
      run_word(side, k, value);
      sum += value;
      values = tester::word_list(values, value);
    end
  endtask

  task automatic trim_array();
    int value, sum, trim, zero_code;
    string values;

    // Offset before trim: the second code at 0 V holds a whole conversion of it
    set_input(0.0);
    next_code(value);
    next_code(zero_code);
    $display("offset_code = %0d", zero_code);

    for (int side = 0; side < 2; side++)
      for (int k = 5; k < 10; k++) begin
        read_words(side[0], k, sum, values);
        trim = tester::trim_code(k, sum, tester::WORDS);
        if (side)
          trim_n[k] = 6'(trim);
        else
          trim_p[k] = 6'(trim);
        $display("word %s %0d err = %s trim = %0d", side ? "n" : "p", k, values, trim);
      end

    // The production program reads every MSB again with all the trims in place
    for (int side = 0; side < 2; side++)
      for (int k = 5; k < 10; k++) begin
        read_words(side[0], k, sum, values);
        $display("reread %s %0d err = %s", side ? "n" : "p", k, values);
      end
  endtask

  // Slow ramp, one step of 1/ramp_hits LSB a conversion, held through each conversion
  task automatic run_ramp();
    int fd, value, steps;
    real lsb, start;
    lsb = 2.0 * vref / 1024.0;
    start = -vref - ramp_margin * lsb;
    steps = int'((2.0 * vref + 2.0 * ramp_margin * lsb) / lsb * ramp_hits);
    fd = $fopen(ramp_file, "w");
    if (fd == 0)
      $fatal(1, "model_top: cannot write %s", ramp_file);
    $fdisplay(fd, "# codes %0d\n# hits %0d\n# start_volts %0.6f", steps, ramp_hits, start);

    // The input moves just after each code, while the array is spare, so every conversion sees one level
    set_input(start);
    next_code(value);
    for (int n = 0; n < steps; n++) begin
      set_input(start + (n + 0.5) * lsb / ramp_hits);
      next_code(value);
      $fdisplay(fd, "%0d", value);
    end
    $fclose(fd);
    $display("ramp_conversions = %0d", steps);
  endtask

  // Coherent sine, given every sine_step ns while the array tracks. The model joins the points with straight
  // segments, and each point falls 1 ps before a multiple of sine_step after SMP rises, so that the last
  // one lands just ahead of the sampling instant (TPS falls 2.5 or 7.5 cycles after SMP rises).
  bit  sine_on = 1'b0;
  real amplitude;
  real frequency;

  function automatic real sine_at(input real time_ns);
    return amplitude * $sin(6.283185307179586 * frequency * time_ns * 1e-9);
  endfunction

  always @(posedge smp) begin
    if (sine_on) begin
      set_input(sine_at($realtime));
      #(sine_step - 0.001);
      while (sine_on && tps) begin
        set_input(sine_at($realtime));
        #(sine_step);
      end
    end
  end

  task automatic run_sine();
    int fd, value;
    amplitude = vref * 10.0 ** (sine_dbfs / 20.0);
    frequency = 500.0e3 * sine_cycles / sine_points;
    fd = $fopen(sine_file, "w");
    if (fd == 0)
      $fatal(1, "model_top: cannot write %s", sine_file);
    $fdisplay(fd, "# codes %0d\n# cycles %0d\n# dbfs %0.3f\n# peak_volts %0.6f", sine_points, sine_cycles,
              sine_dbfs, amplitude);
    sine_on = 1'b1;
    repeat (3) next_code(value);
    for (int n = 0; n < sine_points; n++) begin
      next_code(value);
      $fdisplay(fd, "%0d", value);
    end
    sine_on = 1'b0;
    $fclose(fd);
    $display("sine_frequency_hz = %0.3f", frequency);
  endtask

  // DC inputs in volts, one a line, each converted twice and the second code kept, as calib does
  task automatic run_dc();
    int in_fd, out_fd, value;
    real volts;
    in_fd = $fopen(dc_file, "r");
    if (in_fd == 0)
      $fatal(1, "model_top: cannot read %s", dc_file);
    out_fd = $fopen(dc_codes, "w");
    if (out_fd == 0)
      $fatal(1, "model_top: cannot write %s", dc_codes);
    while ($fscanf(in_fd, "%f", volts) == 1) begin
      set_input(volts);
      next_code(value);
      next_code(value);
      $fdisplay(out_fd, "%0d", value);
    end
    $fclose(in_fd);
    $fclose(out_fd);
  endtask

  initial begin
    for (int k = 5; k < 10; k++) begin
      trim_p[k] = 6'(tester::mid(k));
      trim_n[k] = 6'(tester::mid(k));
    end
    repeat (4) @(negedge clk);
    rst_n = 1'b1;

    trim_array();
    for (int k = 5; k < 10; k++)
      $display("trim_p%0d = %0d\ntrim_n%0d = %0d", k, trim_p[k], k, trim_n[k]);

    if (stage == "all" || stage == "ramp")
      run_ramp();
    if (stage == "all" || stage == "sine")
      run_sine();
    if (stage == "dc")
      run_dc();

    $display("model_top: done at %0.1f us", $realtime / 1000.0);
    $finish;
  end

endmodule
