# Logic notes

sar_logic runs the 16-cycle conversion slot and the two-frame test word, and calib_top wraps it with the
production tester for the transistor benches, where it runs in ngspice through d_cosim and Icarus. The
testbench tests/rtl/tb_sar_logic.sv checks both against a behavioural array and comparator, and the logic
bench (doc/notes_logic_bench.md) checks it on the real-number model. The datasheet's "Interface timing"
section is the tester's and the host's view of what follows.

## Handshake

A word is started by a synchronised rising edge of test_en and answered on a four-phase handshake with
err_valid. We chose a level on err_valid, high from the end of the word until test_en is seen low, over a
one-cycle strobe, because a tester that waits for err_valid in both directions cannot take a stale word
for a new one whatever its own speed. busy is a register that rises with the word and falls with
err_valid's rise, and is advisory: after a fast fall and rise of test_en, err_valid of the previous word
can still be high while busy has not risen yet.

The synchroniser (test_meta, test_sync, test_last) leaves reset high, so a test_en held high through a
reset is no edge. A rising edge during a word starts nothing and is not kept, because the fall before it
has already broken that word. A word remembers whether test_en was low, or test_sel or test_side moved, at
any rising edge up to the one that raises err_valid, and flags itself.

| err_flag cause | err | Word run |
|---|---|---|
| residue at an end code (0 or 127) in frame A or B | R_B - R_A, clipped | yes |
| test_sel 5 to 7 | -128, which no word can read | no, the conversion in flight is abandoned |
| test_en low, or test_sel or test_side moved, before err_valid | R_B - R_A of the select taken at the start | yes |

err is R_B - R_A in units of 0.125 LSB. The tester sums four words S on each MSB and writes
TRIM = clamp(mid - round(S/8), 0, top), with halves rounded away from zero, smallest MSB first on each
side. For example four words of +8 (MSB 1 LSB heavy) give TRIM = 12 on MSB 5. The rule is
benches/tester.sv, which every bench that trims the array uses.

## Trim shadow and masks

The trim pins are copied into shadow_p and shadow_n at each word's start and on every rising edge at
which the converter tracks and will track in the next cycle too, but only when they differ, so the
shadow's clock gate opens only on a change. A copy in tracking sends the cycle counter to 27 and the
tracking restarts, because newly enabled trims kick VCMT. A conversion therefore always samples with the
trims it converts with, and a pin that moves during a conversion changes nothing until the next one.

A trim element has no registers of its own. Its PMOS gate is its MSB's PMOS gate ORed with the inverse of
its mask, and likewise its NMOS gate, so a disabled trim sits at ground and an enabled one moves with its
MSB. Its sample enable is SMP ANDed with the mask, and held low with the drivers around a word's start. The mask is the shadow, or mid-code for the tested MSB
during a word and until the falling edge after it. A mask may change only where its trim's gates cannot
move with it:

- the shadow loads in tracking, where every MSB's gates are still (PMOS off, NMOS off, sampling);
- at a word's start the shadow and the word's mask load under drive_hold, which pins every gate off from
  the falling edge before the start to the falling edge after it;
- the word's mask leaves on the falling edge after the word, when every MSB already tracks.

Each gate then moves once, and never both of a pair at once. R8_4, R9_4 and R9_5 are the exception. On the
converting side of a word they make the residue's 32-unit top step from residue[6] while their MSBs stay at
ground, so they keep their own registers.

## Clock gating

Four groups of registers load rarely and sit behind the library's clock gate: the shadow (on a change),
the word state (during a word), code (once a conversion) and err with err_flag (once a word). CMPCLK is the
inverted clock through a fifth clock gate, enabled by cmp_enable, and blocked during reset. In simulation
rtl/clock_gate.sv is a behavioural twin of sky130_fd_sc_hd__dlclkp, and the flow reads
rtl/clock_gate_sky130hd.sv, which places the cell itself. Register counts and the flow's power before and
after are in doc/flow.md.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| calib_top outputs stayed X until the first clock edge | Icarus does not raise an event for a declaration initialiser, so `logic rst_n = 0` never triggers the asynchronous reset | The boot reset is asserted with `#0` in an initial block |
| ngspice hung after the operating point with a 201-bit output port | The Icarus bridge of d_cosim keeps one 32-bit word a port, so wider ports are not handled | calib_top cuts `out` into slices of at most 32 bits. The instance still lists the nodes in the same order |
| `realloc: can't allocate -2147483648 bytes` while parsing the deck | One dac_bridge instance line carried the 201 outputs with long node names, about 4000 characters | Instance lines are kept well under 4000 characters by splitting the dac_bridge into several instances |
| Icarus printed "constant selects in always_* processes are not fully supported" | Part selects read inside always_comb | Those selects moved to continuous assignments |
| A behavioural comparator with no offset read err one count low in a test word | The residue search ends on an exact tie when the weight error is a whole number of half steps, and the tie went either way in the transient | Expected for an ideal stand-in only. The testbench resolves ties in a fixed direction, and the transistor comparator has offset and noise |
| cmp_clk was unknown for the first half cycle of the reset test | The clock gate's latch holds no known state until the clock first opens it, as the library cell does at power-up | cmp_clk is the gate's output ANDed with the internal reset |
| A first cut of the trim masks could drive a trim's PMOS and NMOS on together for a moment | The tested MSB's mid-code mask left on the rising edge that ends the word, where that MSB's PMOS gate rises and the mask changes at once | The mask leaves on the following falling edge (word_mask_late), when the MSB already tracks |
| busy could pulse when a broken word ended | busy was in_word AND NOT err_valid, two registers that fall on the same edge when test_en is already low | busy is a register of its own |

## Running in d_cosim

The wrapper is compiled with `iverilog -g2012 -o calib.vvp benches/tester.sv rtl/clock_gate.sv
rtl/sar_logic.sv benches/calib_top.sv`. The clock and comparator reach it through adc_bridge instances,
and its outputs leave through dac_bridge instances with out_high = {vdd} and 1 ns edges. Its $display lines
go to ngspice's standard output, but they can share a line with ngspice's "Reference value" progress text,
so a parser must search for `calib:` anywhere in a line.

ngspice notes `Value 0 below limit 1e-12 for parameter 'delay'` for `delay=0` and also warns once of an
"output scheduled with impossible delay" at 10 ps, caused by the reset at time zero. Both are harmless.

After the restart pulse at MEAS_CYCLE, the reset's release passes two flops and the first load of the
trims restarts the tracking once, so conversion n samples (TPS opens) on the falling clock edge of cycle
MEAS_CYCLE + 10 + 16n, counting rising edges from the start of the run, and its code is printed half a
cycle into cycle MEAS_CYCLE + 21 + 16n. A test word of calib's tester, with its handshake, takes 30 cycles.
