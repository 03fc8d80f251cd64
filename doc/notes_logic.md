# Logic notes

sar_logic runs the 16-cycle conversion slot and the two-frame test word, and calib_top wraps it with the
production tester for the transistor benches, where it runs in ngspice through d_cosim and Icarus. The
testbench tests/rtl/tb_sar_logic.sv checks both against a behavioural array and comparator.

## Rules for the datasheet

- test_side, test_sel and the ten trim words are sampled when a word starts, and they must only change
  while test_en is low.
- One word is run for every rising edge of test_en after its two-flop synchroniser. A rising edge that
  arrives during a word is queued, and its word starts right after the err_valid cycle of the running one.
- A word abandons a conversion in progress, so that conversion gives no code_valid.
- test_sel values 5 to 7 are reserved.
- err is R_B - R_A in units of 0.125 LSB. The tester sums four words S on each MSB and writes
  TRIM = clamp(16 - round(S/8), 0, 31), with halves rounded away from zero, smallest MSB first on each side.
  For example four words of +8 (MSB 1 LSB heavy) give TRIM = 12. The rule is benches/tester.sv, which
  every bench that trims the array uses.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| calib_top outputs stayed X until the first clock edge | Icarus does not raise an event for a declaration initialiser, so `logic rst_n = 0` never triggers the asynchronous reset | The boot reset is asserted with `#0` in an initial block |
| ngspice hung after the operating point with a 201-bit output port | The Icarus bridge of d_cosim keeps one 32-bit word a port, so wider ports are not handled | calib_top cuts `out` into slices of at most 32 bits (out6 = out[200:192], out5 = out[191:160] and so on down to out0). The instance still lists the 201 nodes in the same order |
| `realloc: can't allocate -2147483648 bytes` while parsing the deck | One dac_bridge instance line carried the 201 outputs with long node names, about 4000 characters | Instance lines are kept well under 4000 characters by splitting the dac_bridge into several instances |
| Icarus printed "constant selects in always_* processes are not fully supported" | Part selects read inside always_comb | Those selects moved to continuous assignments |
| A behavioural comparator with no offset read err one count low in a test word | The residue search ends on an exact tie when the weight error is a whole number of half steps, and the tie went either way in the transient | Expected for an ideal stand-in only. The testbench resolves ties in a fixed direction, and the transistor comparator has offset and noise |

## Running in d_cosim

The wrapper is compiled with `iverilog -g2012 -o calib.vvp benches/calib_top.sv rtl/sar_logic.sv`. The
clock and comparator reach it through adc_bridge instances, and its outputs leave through dac_bridge
instances with out_high = {vdd} and 1 ns edges. Its $display lines go to ngspice's standard output, but they
can share a line with ngspice's "Reference value" progress text, so a parser must search for `calib:`
anywhere in a line.

ngspice notes `Value 0 below limit 1e-12 for parameter 'delay'` for `delay=0` and also warns once of an
"output scheduled with impossible delay" at 10 ps, caused by the reset at time zero. Both are harmless.

After the restart pulse at MEAS_CYCLE, conversion n samples (TPS opens) on the falling clock edge of
cycle MEAS_CYCLE + 3 + 16n, counting rising edges from the start of the run, and its code is printed half
a cycle into cycle MEAS_CYCLE + 14 + 16n.
