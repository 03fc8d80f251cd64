// Prints the tester package's trims over a grid of word sums, for tests/test_rtl.py to compare with measure.py
module tb_tester;
  initial begin
    for (int words = 1; words <= 4; words++)
      for (int msb = 5; msb <= 9; msb++)
        for (int sum = -70 * words; sum <= 70 * words; sum++)
          $display("trim %0d %0d %0d %0d", words, msb, sum, tester::trim_code(msb, sum, words));
    $display("tb_tester: done");
    $finish;
  end
endmodule
