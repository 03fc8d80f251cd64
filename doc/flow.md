# SAR controller through the OpenROAD flow

sar_logic is taken from its SystemVerilog to a routed and filled layout by the stock OpenROAD flow
scripts of the machine ($FLOW_HOME) on the sky130hd platform. The flow bench, benches/flow.py, then reads
four figures from the result: the router's remaining violations, the worst setup and hold slack over four
slow and fast libraries of the kit, and the logic's supply current at 8 MHz. The design configuration is
in flow/, and the flow's own scripts are used as installed. Every file that the flow writes goes to a
work folder of the bench (build/flow when it is run by hand with `python3 benches/flow.py`, orfs/ under
the run folder when signoff runs it), never into $FLOW_HOME.

The controller instantiates the module clock_gate five times. The simulators read its behavioural twin,
rtl/clock_gate.sv, while the flow reads rtl/clock_gate_sky130hd.sv ahead of rtl/sar_logic.sv, which makes
each instance the library's integrated clock gate sky130_fd_sc_hd__dlclkp_1. Synthesis keeps the five
cells as they are, and STA times each enable against the cell's own setup and hold arcs.

| File | Content |
|---|---|
| flow/config.mk | Design configuration for the flow's Makefile |
| flow/sar_logic.sdc | Clocks, derates, port timing and loads |
| flow/post_cts.tcl | Timing repair once the clock tree is built |
| flow/timing.tcl | Setup and hold at one library on the extracted parasitics, with the clock-gate enables and the loads of the asynchronous inputs |
| flow/activity_tb.sv | Icarus testbench of the routed netlist converting a sine, for the switching activity |
| flow/power.tcl | Power at the typical library with that activity, with the clock network by instance |

## Results

These come from the flow bench run through `signoff sim signoff/ciel_probe.toml flow --corner tt` on
2026-12-23, with the configuration that this document describes and the controller with busy as a
register. The flow ran from synthesis to the filled GDS in 353 s on two threads (247 s of it in the
detailed router), and the bench took 6.5 minutes of wall time in all. An earlier run by hand
(`python3 benches/flow.py`), which timed the four libraries in one STA session, gave the same four
figures and the same databases from synthesis on. Timing comes from the routed layout with the
parasitics that OpenRCX extracted from it, power from the same layout at the typical library with the
switching activity of a gate-level simulation of the routed netlist. The flow bench of the sign-off run
in CI (`signoff run signoff/ciel_probe.toml` on a clean clone of 94472db, 2026-12-23) printed the same
four figures.

| Figure | Value | Limit | Where |
|---|---|---|---|
| route_violations | 0 | 0 | no DRC marker after the router's fourth iteration, no antenna or placement violation |
| setup_slack_ns | 3.290 | at least 0 | sky130_fd_sc_hd__ss_n40C_1v60, drive_hold to smp_trimn[9] against its 10 ns output budget |
| hold_slack_ns | 0.167 | at least 0 | sky130_fd_sc_hd__ff_100C_1v95, err_flag's D input |
| logic_ua | 37.49 | 200 (specification), 40 (product core budget) | sky130_fd_sc_hd__tt_025C_1v80, 1.8 V, 8 MHz |

| Library | Setup slack | Hold slack |
|---|---|---|
| sky130_fd_sc_hd__ss_100C_1v60 | 4.214 ns | 0.313 ns |
| sky130_fd_sc_hd__ss_n40C_1v60 | 3.290 ns | 0.262 ns |
| sky130_fd_sc_hd__ff_n40C_1v95 | 7.947 ns | 0.168 ns |
| sky130_fd_sc_hd__ff_100C_1v95 | 7.927 ns | 0.167 ns |

The CI runs of cf6c3b5 and 130d109, whose sar_logic, constraints and flow scripts are those of 94472db,
both printed other figures: setup slack 3.159 ns (up_n[37], at ss_n40C_1v60), hold slack 0.158 ns
(code[4]'s reset pin, at ff_n40C_1v95) and 37.75 uA. Per library they read 4.260, 3.159, 7.905 and
7.936 ns of setup and 0.267, 0.203, 0.158 and 0.163 ns of hold, in the order of the table above. The
two runs agree with each other, so the flow's result moved between the machine of the 94472db run and
this one; which step moved it was not isolated. Every row stays met with the same margins to within
0.13 ns and 0.3 uA.

The signoff rows flow_setup_slack and flow_hold_slack are listed at the tt corner because the flow bench
has no corners of its own. The bench prints the library of each worst slack and the slack at each of the
four libraries as comment lines beside the figures, so a reader of the run can see which library a row
was timed at.

The block holds 2022 cells, taps included, on a 140.5 um square die (core utilization 67% after the
flow's buffers), among them 186 registers, 5 clock gates, 31 buffers from CTS and 320 buffers from timing
repair and port buffering. 1596 fill cells close the rows. No slew or capacitance limit is broken at any
of the four libraries.

## Clock gates

Each gate's enable passes a latch that is open while the gate's clock input is low, so its output never
carries a short pulse. Four gates clock register groups that load rarely. The fifth takes the inverted
clock and makes CMPCLK, which the AND with reset_n then holds low through a reset.

| Gate | Enable | Registers behind it | Enable setup | Enable hold |
|---|---|---|---|---|
| shadow_gate | shadow_load | 52 (shadow_p, shadow_n) | 19.515 ns | 1.141 ns |
| word_gate | run_word or in_word | 20 (residue, residue_a, word_side, word_sel, saturated, broken) | 20.356 ns | 0.924 ns |
| code_gate | next_code_valid | 10 (code) | 119.764 ns | 0.884 ns |
| err_gate | refuse, or B_LAST in a word | 9 (err, err_flag) | 20.952 ns | 0.976 ns |
| cmp_gate | cmp_enable | none, drives cmp_clk | 61.472 ns | 62.691 ns |

The slacks are the worst of the four libraries, setup at ss_n40C_1v60 and hold at ff_n40C_1v95 for
every gate. The trims and test_sel reach the enables of shadow_gate, word_gate and err_gate from the
tester's falling-edge timing, which is why those three have about 20 ns of setup slack rather than a
whole cycle. cmp_gate's enable changes at the rising edge and its latch closes at the falling edge, so
it has half a cycle on each side.

CTS treats the gates as clock gates. It builds one tree for the 96 sinks on clk that see every cycle (94
registers and two clock inverters, one for tps_hold and one for cmp_gate), one tree behind each of the four
register gates (3 to 5 clkbuf_4 each), and takes the four gates' clock pins as sinks of the root, with
four delay buffers to balance them against the ungated tree. The bench fails when the routed netlist
holds another number of clock-gate cells than the RTL has clock_gate instances, when STA carries no
clock through a gate, or when a gate's enable lacks its setup or hold check at any of the four
libraries.

## Power

The registers that hold state across conversions are now behind the gates, so of the 186 registers only
95 see the clock on every cycle. Before, all 318 did.

| Power at tt | Before, 318 registers | After, 186 registers | After, internal | After, switching |
|---|---|---|---|---|
| Registers | 107.8 uW | 34.3 uW | 33.2 uW | 1.1 uW |
| Logic and buffers, ports included | 14.9 uW | 13.6 uW | 4.5 uW | 9.1 uW |
| Clock tree, with the registers' clock pins | 31.2 uW | 18.4 uW | 6.6 uW | 11.8 uW |
| Clock gates | none | 1.2 uW | 1.2 uW | 0.05 uW |
| All (leakage 7 nW) | 153.9 uW, 85.5 uA | 67.5 uW, 37.5 uA | 45.5 uW | 22.0 uW |

The before column is the routed netlist of the previous controller, with 318 registers and cmp_clk as a
plain AND of cmp_enable and the inverted clock, as this document gave it. OpenSTA puts every cell whose
outputs all carry a clock into its clock group, the gates among them, so power.tcl reports the clock
network by instance and the bench takes the gates out of that group. The bench checks that the
instances add up to the group.

The 95 ungated registers take 34.0 of the registers' 34.3 uW, about 0.36 uW each whatever their data
do. The 64 driver registers (up_p_base, dn_p_base, up_n_base, dn_n_base and the 18 top-step registers)
take 22.6 uW of that, and the sar, cycle and control registers the other 11.5 uW. The 91 gated registers
take 0.3 uW. Of the clock tree's 18.4 uW, the ungated tree takes 12.8 uW, the root and its two branches
to the gates 2.5 uW, the four delay buffers 2.2 uW, and the trees behind the gates 0.1 uW. The two clock
inverters and the cmp_clk path after its gate (the AND and the output buffer) take 0.8 uW. The budget's
40 uA leaves 2.5 uA, so no RTL change is needed for it. Should more be wanted, the driver registers are
the largest share left.

## Constraints

The clock is 8 MHz (125 ns). CMPCLK is the clock inverted, gated by cmp_enable and ANDed with reset_n, so
the SDC makes it a generated clock on the cmp_clk port, inverted from clk and traced through those cells
alone (-combinational), not through the registers of the enable or the reset. Once the tree is built,
the SDC propagates both clocks, so the input delay on cmp counts from CMPCLK at the port (2.5 ns after
the falling edge of clk at ss_n40C_1v60). Every cell and net delay is derated by 5%, late by 1.05 and
early by 0.95, in the SDC itself, so the flow repairs against the same derate that the bench judges.

| Ports | Constraint | Reason |
|---|---|---|
| clk | 125 ns clock | 8 MHz |
| cmp_clk | generated clock, clk inverted through the clock gate and the AND | the comparator's clock |
| rst_n | false path, driven by buf_2 | asynchronous, reaches only reset_meta and reset_n |
| test_en | false path, driven by buf_2 | asynchronous, reaches only test_meta |
| test_side, test_sel, trimp5..9, trimn5..9 | input delay 0 to 40 ns after the falling edge, driven by buf_2 | the testers change them on the falling edge |
| cmp | input delay 0 to 40 ns after CMPCLK rises, driven by inv_1 | 40 ns is the comp_delay limit. The comparator's NOR output latch is no stronger than a minimum inverter |
| tps, tps_lsb, smp, smp_trimp, smp_trimn, up_p, dn_p, up_n, dn_n | output delay 52.5 ns against both edges, so each output settles within 10 ns of the edge that launches it | the array and comparator settle for 62.5 ns after an edge, of which the drivers need 50 ns |
| code, code_valid, err, err_valid, err_flag, busy | output delay 62.5 ns before the next rising edge, 10 fF load | taken by the chip's logic |

Two kinds of check come from the Liberty rather than from the SDC. The internal reset reset_n leaves its
flop on the rising edge, so recovery and removal of every other register are timed from that flop,
against the falling edge for drive_hold, word_mask_late and tps_hold and against the gated clock for the
registers behind a gate. The dlclkp cells carry setup and hold arcs from GATE to CLK, which OpenSTA
reports as clock gating checks in the clk group. The two false paths hold only while each asynchronous
input reaches its synchroniser alone, so timing.tcl lists the pins that rst_n and test_en reach through
buffers, and the bench fails if one of them lies outside reset_meta, reset_n and test_meta.

OpenSTA infers no gating check on the AND of CMPCLK with reset_n, which synthesis builds as a NAND and an
inverter in front of the port. None is needed. reset_n rises at the second rising edge after rst_n, and
the clock-high phase before that edge passes with cmp_enable held at 0, in which the gate's latch is open
and takes that 0. The gate's output is then low when reset_n rises. reset_n falls with rst_n at any
time, which can cut a CMPCLK pulse short, but the converter is being reset then.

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
| VERILOG_FILES | rtl/clock_gate_sky130hd.sv, rtl/sar_logic.sv | the library's clock-gate cell in place of the behavioural twin |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog. Yosys has read_slang built in |
| ABC_CLOCK_PERIOD_IN_PS, ABC_AREA | 125000, 1 | the flow reads the period from the SDC by pattern, which fails on ours. Area mapping is enough at 8 MHz |
| CORNERS and their LIB_FILES | ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95 from the kit, each corner named after its library | the stock flow repairs at the typical library alone, and the bench times all four |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair stops with some room above sign-off's zero |
| CORE_UTILIZATION, PLACE_DENSITY | 55%, 0.8 | a compact block keeps the clock wires short |
| BUFFER_PORTS_ARGS | -buffer_cell buf_2 | left alone, the flow buffered every port with clkdlybuf4s15_1 |
| CTS_ARGS | clkbuf_4 only, up to 64 registers a cluster, 300 um diameter, no dummy loads | the default tree of 39 clkbuf_16 and 29 dummy loads took 103 uW |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | the SDC is read again with the tree built, so that the clocks are propagated, then timing is repaired and the cells legalized |
| USE_FILL | 0, the default | filler cells close the rows. Metal density fill is left to the chip around the block and was not run here |

## Sign-off timing

The bench runs flow/timing.tcl once for each of the kit's slow and fast libraries at both ends of its
temperature range (ss_100C_1v60, ss_n40C_1v60, ff_n40C_1v95 and ff_100C_1v95). Each session loads the
final database with that library alone, reads the committed SDC with the tree built, and annotates the
flow's OpenRCX extraction (6_final.spef). One library a session matters for cmp, because OpenSTA mixes
the corners of one session in the latency of a generated clock. The flow repairs at the same four
libraries in one session, because at 1.60 V the slow cells are slower at -40 C than at 100 C. The
extraction is nominal, so the same parasitics serve every library and the 5% net derate stands in for
their spread. The bench takes the worst path of every group (clk with the clock-gate enables, and the
asynchronous group of reset recovery and removal) at every library, and checks that this agrees with
OpenSTA's own worst slack.

The worst setup path starts at drive_hold on the falling edge and fans out through a buffer tree to the
driver and trim-enable outputs, which it holds off for the cycle around every test word start. It reaches
smp_trimn[9] 6.7 ns after the edge at ss_n40C_1v60, against the 10 ns output budget. The worst hold path
ends at err_flag's D input at ff_100C_1v95 (0.167 ns), with the reset removal of a driver register at
ff_n40C_1v95 1 ps behind it, both left there by the flow's 0.1 ns margin.

### What the libraries do not cover

The converter works from 1.62 to 1.98 V and from -40 to 125 C. The kit's sky130_fd_sc_hd Liberty stops at
1.95 V and 100 C, so two ends of that range are not timed: the fast end at 1.98 V, where hold is
tightest, and 125 C at either supply. The slow end is covered, because ss_n40C_1v60 and ss_100C_1v60
sit 20 mV below the converter's lowest supply. The flow does nothing in place of the missing libraries
beyond the 5% derate and the 0.1 ns hold margin, and its slack rows hold only for the four libraries.

The trends at the nearest libraries suggest that both ends keep positive slack, though this is an
extrapolation and not a timing. Extra OpenSTA sessions on the same routed database, with the same SDC
and extraction and one library each, gave a hold slack of 0.207 ns at ff_100C_1v65 against 0.167 ns at
ff_100C_1v95, so about 0.004 ns less for the next 30 mV, while hold moves from 0.168 to 0.167 ns between
-40 and 100 C at 1.95 V. A straight line puts hold near 0.16 ns at 1.98 V and 125 C. Setup at 1.60 V
rises from 3.29 ns at -40 C to 4.21 ns at 100 C, so the hot end is the easier one for setup unless the
trend turns above 100 C.

## Current

The activity comes from the routed netlist itself. flow/activity_tb.sv runs 6_final.v in Icarus with the
kit's functional cell models (unit delay on the registers), the trims that the test mode writes at tt,
and an ideal comparator that compares the P side's trial code, read from the up_p gates, with the input.
rst_n is released on a falling edge, and the internal reset follows two rising edges later. The input is
a full-scale sine (94% of full scale) at 31/64 of the sample rate, so every conversion in the record has
a new phase and the bits toggle about as much as they can. The record holds 64 whole conversions (1024
cycles, 128 us) from a slot boundary after the first code. The testbench checks each code against the
input and counts the cycles in which busy or err_valid is high, and the bench fails if any code is wrong
or a test word falls in the record. Test words are rare and are left out. While one runs, its 20 word
registers are clocked on every cycle as well, about 7 uW more for its 24 cycles at 0.36 uW a register.

flow/power.tcl reads the final database with the typical Liberty (tt_025C_1v80), the SDC (with the loads)
and the extraction, annotates 5602 pins from the VCD, and reports power. One antenna diode has no
activity and carries none. logic_ua is the total power divided by 1.8 V.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| ABC ran without a clock period | The flow takes the period from the first `-period` in the SDC by pattern, got `$period`, and the shell made that empty | ABC_CLOCK_PERIOD_IN_PS is set in config.mk |
| logic_ua of 130 uA on the first routed run | The default tree used 39 clkbuf_16 and 29 dummy loads, 103 uW for the clock alone | CTS_ARGS with clkbuf_4, large clusters and no dummy loads, 31 uW |
| Every port buffered with clkdlybuf4s15_1 | buffer_ports picks its own cell when none is given | BUFFER_PORTS_ARGS names buf_2 |
| timing.tcl crashed in sta::max_fanout_violation_count | A segmentation fault in OpenSTA's fanout check. The SDC sets no fanout limit | The bench counts slew and capacitance violations only |
| A changed set_load did not move the power in the same session | OpenSTA kept the results of the first report | The loads are in the SDC, read before the parasitics and before any report |
| Setup slack 0.66 ns lower than the flow's slow corner showed | At 1.60 V the slow cells are slower at -40 C than at 100 C | timing.tcl adds ss_n40C_1v60 and ff_100C_1v95 |
| Hold slack of 0.030 ns at ss_n40C_1v60 (removal of a shadow register) on one run with the clock gates | The flow repaired hold at ss_100C_1v60 and ff_n40C_1v95 only, and the gated registers' later clock shrinks removal most at the cold slow library | CORNERS holds all four timed libraries, so hold repair sees each of them |
| cmp's setup slack at ff_n40C_1v95 read 18.56 ns with the four libraries in one session and 20.22 ns with that library alone | OpenSTA mixes the corners of one session in a generated clock's latency, and CMPCLK is one | timing.tcl times one library a session |
| CTS kept its four delay buffers (2.2 uW) with `-delay_buffer_derate 0` | The option did not change the latency balancing of this tree | Left at the default. The buffers stay |
