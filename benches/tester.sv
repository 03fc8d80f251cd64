// Production tester's trim rule, shared by every bench that trims the array

package tester;

  // Words read and summed for each MSB. The comparator's noise in a word is about 0.08 LSB rms, and the
  // trims of the upper MSBs inherit it from every word below them; four words halve it.
  localparam int WORDS = 4;

  function automatic int mid(input int msb);
    return msb == 9 ? 32 : 16;
  endfunction

  function automatic int top(input int msb);
    return 2 * mid(msb) - 1;
  endfunction

  // mid - round(sum / (2 words)) before the clamp, halves rounded away from zero. A word counts 0.125 LSB
  // and a trim step is 0.25 LSB.
  function automatic int raw_trim(input int msb, input int sum, input int words);
    return mid(msb) - (sum >= 0 ? (sum + words) / (2 * words) : -((words - sum) / (2 * words)));
  endfunction

  function automatic int trim_code(input int msb, input int sum, input int words);
    int raw;
    raw = raw_trim(msb, sum, words);
    return raw < 0 ? 0 : (raw > top(msb) ? top(msb) : raw);
  endfunction

  // The words read on one MSB, as the comma-separated list that the benches print
  function automatic string word_list(input string words, input int value);
    if (words.len() == 0)
      return $sformatf("%0d", value);
    return $sformatf("%s,%0d", words, value);
  endfunction

endpackage
