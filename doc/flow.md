# SAR controller through the OpenROAD flow

sar_logic is taken from its SystemVerilog to a routed and filled layout by the stock OpenROAD flow
scripts of the machine ($FLOW_HOME) on the sky130hd platform. The flow bench, benches/flow.py, then reads
four figures from the result: the router's remaining violations, the worst setup and hold slack at the
slow and fast corners, and the logic's supply current at 8 MHz. The design configuration is in flow/, and
the flow's own scripts are used as installed. Every file that the flow writes goes to a work folder of
the bench (build/flow when it is run by hand with `python3 benches/flow.py`, orfs/ under the run folder
when signoff runs it), never into $FLOW_HOME.

| File | Content |
|---|---|
| flow/config.mk | Design configuration for the flow's Makefile |
| flow/sar_logic.sdc | Clocks, derates, port timing and loads |
| flow/post_cts.tcl | Timing repair once the clock tree is built |
| flow/timing.tcl | Setup and hold at four corners on the extracted parasitics |
| flow/activity_tb.sv | Icarus testbench of the routed netlist converting a sine, for the switching activity |
| flow/power.tcl | Power at the typical corner with that activity |

## Results

These come from `signoff sim` of the flow bench at tt on 2026-12-22, run on a copy of
signoff/ciel_probe.toml with the bench added (run folder build/dev/flow_run), with the configuration that
this document describes. The flow ran from synthesis to the filled GDS in 284 s on two threads (204 s of
it in the detailed router), and the bench took 5.3 minutes of wall time in all. Two runs of the same
configuration gave the same figures. Timing and power come from the routed layout with the parasitics
that OpenRCX extracted from it, and the switching activity from a gate-level simulation of the routed
netlist. The flow bench of the sign-off run in CI (`signoff run signoff/ciel_probe.toml` on a clean clone,
2026-12-22) printed the same four figures.

| Figure | Value | Limit | Where |
|---|---|---|---|
| route_violations | 0 | 0 | no DRC marker after the router's fifth iteration, no antenna or placement violation |
| setup_slack_ns | 4.296 | at least 0 | ss_n40C_1v60, up_n[37] against its 10 ns output budget |
| hold_slack_ns | 0.250 | at least 0 | ff_n40C_1v95, test_meta to test_sync |
| logic_ua | 85.5 | 200 | tt_025C_1v80, 1.8 V, 8 MHz |

| Corner | Setup slack | Hold slack |
|---|---|---|
| ss_100C_1v60 | 4.961 ns | 0.787 ns |
| ss_n40C_1v60 | 4.296 ns | 0.790 ns |
| ff_n40C_1v95 | 8.183 ns | 0.250 ns |
| ff_100C_1v95 | 8.153 ns | 0.252 ns |

The block holds 2268 cells, taps included, on a 162.7 um square die (core utilization 64% after the
flow's buffers), among them 318 registers, 12 clock buffers and 322 buffers from timing repair and port
buffering. 2106 fill cells close the rows. No slew or capacitance limit is broken at any of the four
corners.

| Power at tt | Internal | Switching | Total |
|---|---|---|---|
| Registers | 106.4 uW | 1.3 uW | 107.8 uW |
| Logic and port buffers | 4.8 uW | 10.2 uW | 14.9 uW |
| Clock tree, with the registers' clock pins | 4.2 uW | 27.0 uW | 31.2 uW |
| All (leakage 8 nW) | 115.4 uW | 38.5 uW | 153.9 uW, 85.5 uA |

The registers dominate. Every one of the 318 is clocked on every cycle, and the Liberty of a dfrtp_1
gives 41 fJ of internal energy per clock cycle at tt, which is 0.33 uW at 8 MHz whatever its data do. So
the registers alone draw about 60 uA, twice the logic's 30 uA in the current budget, and no flow setting
can remove that. With the analog current of 110.7 uA the supply goal stands at 196.2 uA against its 200
uA. The loads on the outputs (below) take 1.7 uW of the switching power, measured by setting them to
zero.

## Constraints

The clock is 8 MHz (125 ns). CMPCLK is the clock inverted and gated by cmp_enable, so the SDC makes it a
generated clock on the cmp_clk port, inverted from clk and traced through the gate alone
(-combinational), not through the enable's register. Once the tree is built, the SDC propagates both
clocks. Every cell and net delay is derated by 5%, late by 1.05 and early by 0.95, in the SDC itself, so
the flow repairs against the same derate that the bench judges.

| Ports | Constraint | Reason |
|---|---|---|
| rst_n, test_side, test_sel, trimp5..9, trimn5..9 | input delay 0 to 40 ns after the falling edge, driven by buf_2 | the calib bench's tester changes them on the falling edge |
| test_en | false path, driven by buf_2 | asynchronous, into a two-flop synchroniser |
| cmp | input delay 0 to 40 ns after CMPCLK rises, driven by inv_1 | 40 ns is the comp_delay limit. The comparator's NOR output latch is no stronger than a minimum inverter |
| tps, tps_lsb, smp, smp_trimp, smp_trimn, up_p, dn_p, up_n, dn_n | output delay 52.5 ns against both edges, so each output settles within 10 ns of the edge that launches it | the array and comparator settle for 62.5 ns after an edge, of which the drivers need 50 ns |
| code, code_valid, err, err_valid | output delay 62.5 ns before the next rising edge, 10 fF load | taken by the chip's logic |

Timing the reset against the falling edge makes an assumption that the datasheet does not state.
sar_logic has no reset synchroniser, so rst_n must be released away from the rising edge for all
registers to leave reset on the same cycle. The calib bench releases it on a falling edge, and the flow
times recovery and removal for a release up to 40 ns after one. The removal check of the two falling-edge
registers (drive_hold, tps_hold) then needs a delay cell on rst_n, which the flow's hold repair inserts.

### Output loads

Each analog output is loaded in the SDC with the gate capacitance that it drives in the converter. The
bench works the loads out at run time from spice/adc_core.spice and the refdrv, sampler and comparator
netlists, so they follow any change of a device, and writes them to loads.tcl in its work folder, which
the SDC sources. It maps each output to its adc_core net in the order that scripts/elements.py gives
(logic_outputs), follows that net into each block by port position, and adds up every nfet_01v8 and
pfet_01v8 gate on it as

    C = W L eps_ox / t_ox + W (cgso + cgdo)

with t_ox = 4.148 nm for the nfet and 4.23 nm for the pfet (8.33 and 8.16 fF/um2 at a relative
permittivity of 3.9) and cgso + cgdo = 0.49 fF/um for the nfet and 0.105 fF/um for the pfet, all from the
kit's tt model cards. A minimum 1/0.15 um nfet comes to 1.74 fF. The channel is counted in full, as in
strong inversion, and the Miller doubling of the drain overlap is left out. Where gen_adc_core.py has a
wire estimate on the net (10 fF on CMPCLK), it is added.

| Output | Drives | Load |
|---|---|---|
| tps, tps_lsb | the first inverter of the TPS and TPSL buffers (0.42 and 0.84 um) | 1.9 fF |
| cmp_clk | the comparator's clock inverter (1 and 0.5 um), and the 10 fF wire | 12.2 fF |
| smp | the SMP buffer, the body-enable gate and its long-channel delay inverter | 40.2 fF |
| smp_trimp[5k-25+j], smp_trimn | trim j of MSB k: its local inverter and the TG's nfet, 3 to 96 um | 7.1 to 175.7 fF |
| up_p, up_n | one refdrv pfet, 0.5 to 4 um | 1.1 to 5.3 fF |
| dn_p, dn_n | one refdrv nfet, 0.42 to 2 um | 1.5 to 3.5 fF |

The 208 analog outputs carry 2.38 pF in all, the largest being smp_trimp[25] and smp_trimn[25] (R9_5, 96
um of nfet gate).

## Flow settings

Everything not listed is the platform's default.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog. Yosys has read_slang built in |
| ABC_CLOCK_PERIOD_IN_PS, ABC_AREA | 125000, 1 | the flow reads the period from the SDC by pattern, which fails on ours. Area mapping is enough at 8 MHz |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, ss_100C_1v60 and ff_n40C_1v95 from the kit | the stock flow repairs at the typical corner alone |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair stops with some room above sign-off's zero |
| CORE_UTILIZATION, PLACE_DENSITY | 55%, 0.8 | a compact block keeps the clock wires short |
| BUFFER_PORTS_ARGS | -buffer_cell buf_2 | left alone, the flow buffered every port with clkdlybuf4s15_1 |
| CTS_ARGS | clkbuf_4 only, up to 64 registers a cluster, 300 um diameter, no dummy loads | the default tree of 39 clkbuf_16 and 29 dummy loads took 103 uW |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again with the tree built, so that the clocks are propagated, then timing is repaired and the cells legalized |
| USE_FILL | 0, the default | filler cells close the rows. Metal density fill is left to the chip around the block and was not run here |

## Sign-off timing

flow/timing.tcl loads the final database with the slow and fast Liberty of the kit at both ends of the
temperature range (ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95), reads the committed SDC
with the tree built, and annotates the flow's OpenRCX extraction (6_final.spef) at every corner. The flow
repairs at the first slow and the first fast corner only. We time the cold slow and hot fast corners too,
because at 1.60 V the slow cells are slower at -40 C than at 100 C (setup slack 4.30 against 4.96 ns).
The extraction is nominal, so the same parasitics serve every corner and the 5% net derate stands in for
their spread. The bench takes the worst path of every group (clk, and the asynchronous group of reset
recovery and removal) at every corner, and checks that this agrees with OpenSTA's own worst slack.

The worst setup path starts at drive_hold on the falling edge and fans out through two buffers to the 152
driver gates, which it holds off for half a cycle when a test word starts. It arrives 5.7 ns after the
edge at ss_n40C_1v60, against the 10 ns output budget. The worst hold path is the synchroniser's second
stage at the fast corners, where the flow's 0.1 ns margin left 0.25 ns.

## Current

The activity comes from the routed netlist itself. flow/activity_tb.sv runs 6_final.v in Icarus with the
kit's functional cell models (unit delay on the registers), the trims that the test mode writes at tt,
and an ideal comparator that compares the P side's trial code, read from the up_p gates, with the input.
The input is a full-scale sine (94% of full scale) at 31/64 of the sample rate, so every conversion in
the record has a new phase and the bits toggle about as much as they can. The record holds 64 whole
conversions (1024 cycles, 128 us) from a slot boundary after the first code. The testbench checks each
code against the input, and the bench fails if any is wrong.

flow/power.tcl reads the final database with the typical Liberty (tt_025C_1v80), the SDC (with the loads)
and the extraction, annotates 6158 pins from the VCD, and reports power. Six antenna diodes have no
activity and carry none. logic_ua is the total power divided by 1.8 V. Test words are not in the record.
They are rare, and they clock the same registers.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| ABC ran without a clock period | The flow takes the period from the first `-period` in the SDC by pattern, got `$period`, and the shell made that empty | ABC_CLOCK_PERIOD_IN_PS is set in config.mk |
| logic_ua of 130 uA on the first routed run | The default tree used 39 clkbuf_16 and 29 dummy loads, 103 uW for the clock alone | CTS_ARGS with clkbuf_4, large clusters and no dummy loads, 31 uW |
| Every port buffered with clkdlybuf4s15_1 | buffer_ports picks its own cell when none is given | BUFFER_PORTS_ARGS names buf_2 |
| timing.tcl crashed in sta::max_fanout_violation_count | A segmentation fault in OpenSTA's fanout check. The SDC sets no fanout limit | The bench counts slew and capacitance violations only |
| A changed set_load did not move the power in the same session | OpenSTA kept the results of the first report | The loads are in the SDC, read before the parasitics and before any report |
| Setup slack 0.66 ns lower than the flow's slow corner showed | At 1.60 V the slow cells are slower at -40 C than at 100 C | timing.tcl adds ss_n40C_1v60 and ff_100C_1v95 |
