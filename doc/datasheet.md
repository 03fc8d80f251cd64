# ciel-probe datasheet

ciel-probe converts a differential input of ±VREF (VREF = 1.2 V) at a common mode of 0.6 V into a 10-bit
offset-binary code at 500 kS/s, from one 8 MHz clock. It runs from 1.62 to 1.98 V over -40 to 125 C. The
capacitor array is trimmed once at production test. The trim words are static pins, so the chip that
carries ciel-probe keeps them in its own one-time memory and drives them for ever after.

Offset is reported before trim and is not corrected. The results of the latest sign-off run, with the run
that made each figure, are in the README's results table.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | Differential input, sampled on the falling clock edge of cycle 2 of a conversion |
| AREF (VREF) | analog in | 1.2 V reference, also the top of the VCMT divider |
| IBIAS | analog | 10 µA drawn out of the pin by the chip's bias generator. The pin sits near 0.4 V at ss, 1.62 V, -40 C, so the sink must stay saturated there |
| AVDD, VSS | supply | 1.62 to 1.98 V |
| clk | in | 8 MHz, 16 cycles a conversion |
| rst_n | in | Reset, active low. It takes effect at once, but its release is not synchronised inside, so it must come within 40 ns after a falling clock edge (the flow times it there) |
| test_en | in | Rising edge starts one test word |
| test_side | in | 0 tests the P side of the array, 1 the N side |
| test_sel[2:0] | in | MSB under test is 5 + test_sel (0 to 4; 5 to 7 are reserved) |
| trimp5..trimp8, trimn5..trimn8 [4:0] | in | Static trim words of MSBs 5 to 8, one for each MSB and side |
| trimp9, trimn9 [5:0] | in | Static trim words of MSB 9, which has a sixth bit |
| code[9:0], code_valid | out | Code, valid for one cycle in cycle 13 of each conversion |
| err[7:0], err_valid | out | Test-mode error word, valid for one cycle after each word |

## Conversion

Cycles 0 to 2 track the input on every capacitor's bottom plate. The top plates open on the falling edge
of cycle 2, which is the sampling instant. Bits 9 to 0 are decided in cycles 3 to 12, and the code is
registered in cycle 13. The code rises with VINP - VINN, and one LSB is 2 VREF / 1024 = 2.344 mV. Zero
input sits in the middle of code 511, because the termination is at ground on both sides after sampling,
so the schematic's offset is -1 LSB.

The first conversion after a reset or a test word tracks for five more cycles (eight in all), so that
VCMT settles from the charge that the trims and the word leave on it. Its code is valid like any other.

## Test mode and trim

Each of the MSBs 5 to 8 carries, on each side, a trim of 0 to 15.5 units in steps of half a unit, which
is 0.25 LSB, and MSB 9 a trim of 0 to 31.5 units. The array is built with every MSB lighter than the sum
of the capacitors below it, so the trim only adds weight. The mid-code (16, or 32 for MSB 9) carries 8
units (16 for MSB 9), and a typical array needs trims near 2, 4, 8, 16 and 32.

A rising edge of test_en runs one test word on the MSB and side that test_sel and test_side name. The
word abandons any conversion in progress. It compares the MSB, with its own trim at mid-code, against the
sum of every lower capacitor with the trims already written, swapping the two groups in both directions
while the other side of the array converts the residue. The comparator's offset cancels between the two
directions. err_valid then strobes with err, a two's complement word in steps of 0.125 LSB that is
positive when the MSB is heavy (err = +8 means 1 LSB heavy), and conversions restart.

test_sel, test_side and the trim words are taken when a word starts. They must change only while
test_en is low, and a new word needs a new rising edge of test_en. One edge that arrives during a word is
held and served right after that word. Further edges during the same word merge into the held one, so a
tester waits for err_valid before it raises test_en again.

### Tester procedure

Trims are measured and written from the smallest MSB upward, one side after the other, because each MSB
is compared with the trims below it already in place.

1. Reset the converter with every trim word at its mid-code (16, and 32 for MSB 9), and convert 0 V
   once. That code less 512 is the offset before trim, which is reported and not corrected.
2. For the P side, then the N side, and for k = 5, 6, 7, 8, 9:
   1. With test_en low, set test_side and test_sel = k - 5.
   2. Raise test_en and wait for err_valid.
   3. Lower test_en and write TRIM = clamp(mid - round(err / 2), 0, top) into that MSB's trim word,
      with mid = 16 and top = 31 for MSBs 5 to 8 and mid = 32 and top = 63 for MSB 9, rounding halves
      away from zero. For example, err = +8 gives 12 on MSB 5 and err = -3 gives 34 on MSB 9.
3. Keep the ten trim words on the pins.

A word takes 24 clock cycles (3 µs): eight cycles of reset, seven residue decisions, half a cycle of
reset of the top plates alone and seven more decisions. The ten words take about 31 µs with the
handshake. The residue is converted on the other side's LSB node over ±32 units, with the top step made
of that side's own trim capacitors R9_5, R9_4 and R8_4. The offset after trim is the code at zero input
less 512.
