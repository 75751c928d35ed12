# Sequencer

## 1 Design

The sequencer drives the bias block of the channel. It takes a 6-bit phase word and a direction request, looks up the DAC codes and sign bits of the word in the code table, and moves the codes, the signs and the direction so that no stack conducts while its feeds are swapped. It raises ready once the applied state matches the target and has had time to settle. The module is `sequencer` in rtl/sequencer.sv, with the look-up table `phase_lut` in rtl/phase_lut.sv, both in synthesisable SystemVerilog with `timescale 1ns/1ps`.

The logic runs from clk, 100 MHz from the bench. All inputs are asynchronous to clk. Every flip-flop runs on gclk, the output of the kit's clock-gate cell sg13g2_lgcp_1, which stops while the channel is powered down, so that only the gate cell sees clk then.

The behaviour is an invariant that is evaluated at every edge of gclk, in every state. Ready is high only when all of the following hold:

1. dir equals the synchronised direction request.
2. code_i, code_q, sign_i and sign_q equal the table entry of the captured phase word.
3. The settle count has run since the last change of any output or of the target.

A change of target during a ramp restarts the ramp towards the new target, and a change of direction during a wait restarts the wait. A new word that arrives during a wait is taken by the ramp that follows.

## 2 Ports

The ports are listed below in declaration order, which is also the order of the d_cosim port vectors.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | 100 MHz clock |
| rst_n | input | 1 | reset, active low, asynchronous |
| pd_req | input | 1 | power-down request, 1 powers down |
| dir_req | input | 1 | direction request, 0 forward, 1 backward |
| phase | input | 6 | phase word, state 0 to 63 in steps of 5.625 deg |
| pd | output | 1 | power-down to the bias block |
| dir | output | 1 | applied direction |
| code_i | output | 4 | applied I DAC code |
| code_q | output | 4 | applied Q DAC code |
| sign_i | output | 1 | applied I sign |
| sign_q | output | 1 | applied Q sign |
| ready | output | 1 | applied state matches the target and has settled |

Every output is a flip-flop clocked by gclk. After reset, pd is 1 and every other output is 0.

## 3 Parameters

The counts below are module parameters. The ramp step is fixed at 4 codes per cycle, so any ramp between 0 and 15 takes at most four steps.

| Parameter | Default | Unit | Function |
|---|---|---|---|
| HOLD_CYCLES | 5 | cycles | codes held at 0 after pd falls, for the reference and the DAC gate line |
| SWAP_CYCLES | 4 | cycles | codes held at 0 after dir changes, for the feeds to swap |
| SETTLE_CYCLES | 4 | cycles | from the last change of codes or signs to ready |

Every count must be at least one cycle. Elaboration stops with an error otherwise.

## 4 States

The state register holds one of the six states below. The outputs of each state are listed for its normal use.

| State | pd | Codes | ready | Leaves when |
|---|---|---|---|---|
| OFF | 1 | 0 | 0 | pd_sync is 0, to HOLD |
| HOLD | 0 | 0 | 0 | the hold count has run, to RAMP |
| RAMP | 0 | stepping | 0 | the codes reach their goal, to SETTLE, or reach 0 with a direction change pending, to SWAP |
| SWAP | 0 | 0 | 0 | the swap count has run, to RAMP |
| SETTLE | 0 | target | 0 | the settle count has run, to READY |
| READY | 0 | target | 1 | the target or the direction changes |

The state logic evaluates these rules at every gclk edge, highest priority first:

1. If pd_sync is 1, the state becomes OFF at once. pd is set, codes and signs go to 0 without a ramp and ready falls. dir is kept.
2. In HOLD or SWAP, a new direction is applied at once (the codes are 0) and restarts the wait. In HOLD the restarted wait is the longer of the hold and swap counts.
3. A ramp step moves each code by at most 4 towards its goal. The goal is 0 while dir differs from the request. Otherwise it is the target, and the target signs are applied with the first step. dir changes one cycle after both codes reach 0, and the swap wait follows.
4. In SETTLE or READY, a direction change starts a ramp down. A new word with the same direction is applied at once, codes and signs together, and restarts the settle count.

Here the target is the table entry of the captured phase word (section 7), and a new word is a new entry.

## 5 Timing

The sequences below are counted in clk edges after the request pin changes, for a change just after an edge. The figures assume the default counts and a full-scale target of 15 on one code.

| Sequence | Output change | Edge |
|---|---|---|
| Wake-up (pd_req falls) | pd falls, codes held at 0 | 3 |
| | first ramp step | 8 |
| | last ramp step | 11 |
| | ready rises | 15 |
| Direction change (dir_req toggles) | ready falls, first step down | 3 |
| | dir changes | 7 |
| | first step up | 11 |
| | ready rises | 18 |
| New phase word while ready | codes and signs applied, ready falls | 4 |
| | ready rises | 8 |
| Power-down (pd_req rises) | pd rises, codes to 0, ready falls | 3 |

A wake-up therefore reaches ready 150 ns after pd_req at 100 MHz, and sooner when the target needs fewer steps.

## 6 Synchronisation and target

rst_n reaches the logic through a two-stage reset synchroniser. It asserts asynchronously and releases two clk edges after rst_n rises. pd_req and dir_req each pass two flip-flops.

The six phase bits pass two flip-flops (phase_meta, phase_sync) and a third stage that holds the previous sample (phase_last). The word is captured into target_phase only when the last two samples agree, so a word caught in the middle of a multi-bit change (31 to 32, for example) is never taken. The skew between bits of one word change must be less than one clock period (10 ns).

The target is held in two registers, target_phase and target_dir (the synchronised dir_req, one edge later). The look-up table is read combinationally from the value that target_phase is about to take, so the goal codes and signs are re-evaluated every cycle, in every state. The state logic decides each edge from the value that the target registers are about to take, so ready, dir, codes and signs agree with the target registers in the same cycle and never one cycle late. A logic bench should check the invariant against target_phase, target_dir and its own copy of the table.

When rst_n is low from time zero, Icarus sees no falling edge, and the outputs stay unknown until the first rising edge of clk applies the reset through the synchroniser. That edge passes the gate in simulation because the gate's enable is still unknown, and Verilog counts a change from 0 to x on gclk as a rising edge.

## 7 Phase look-up table

The module phase_lut maps a phase word to one entry of the code table, {sign_i, sign_q, code_i, code_q}, as a 64-way case statement with no clock. One table serves both directions, so dir does not enter it. The file rtl/phase_lut.sv is generated from blaps/code_table.csv by `make phase-lut` (python3 -m blaps.lut), must not be edited, and carries in its first lines the command, the table's path and the table's SHA-256. `make table` regenerates it after writing a new table. The test tests/test_phase_lut.py fails when the committed file differs from one generated from the committed table, and tests/test_flow_power.py fails until `make sequencer-pd` has been rerun on the new file's commit.

The entries below are four of the 64, shown as an example of the mapping.

| Phase word | code_i | code_q | sign_i | sign_q |
|---|---|---|---|---|
| 0 | 14 | 9 | 1 | 0 |
| 12 | 15 | 13 | 1 | 1 |
| 20 | 0 | 15 | 1 | 1 |
| 21 | 1 | 15 | 0 | 1 |

A sign bit of 1 inverts its path. These entries were generated from the table of commit e7f3423 and change with every `make table`.

## 8 Clock gating

The enable of the clock gate is

    gate_enable = !pd_req | !pd | !pd_meta | !pd_sync | !rst_sync_n

so gclk runs whenever the channel is active (pd low) or a wake-up is requested (pd_req low). It stops only when pd is set, pd_req is still high, and both synchronisers (section 6) hold 1. An edge of a free-running clk would then change none of those four flip-flops, so a stopped synchroniser holds exactly what a free-running one would. pd_req's release restarts gclk without any clock of its own. There is no state in which pd_req is low and gclk is stopped. An asserted reset opens the gate through rst_sync_n, so the reset is released two clk edges after rst_n rises, whatever pd_req does.

The synchroniser terms add edges that a gate on pd_req and pd alone would not pass. Those edges come after pd_meta has sampled a low pulse of pd_req while the channel is powered down. The pulse then reaches the state logic, which leaves OFF for one cycle (pd low, codes 0, ready low) and returns to OFF when pd_sync is high again.

The latch in sg13g2_lgcp_1 is open while clk is low, so a change of pd or of a synchroniser stage, which follows a rising edge, cannot shorten a gclk pulse. pd_req is asynchronous and can reach the latch as it closes, which may give a late or short first gclk pulse. This is harmless. pd_sync is still high for two more edges, and OFF is then a fixed point of the state logic. The only flip-flop whose input differs from its output at that pulse is pd_meta, the first stage of its synchroniser. Every other register either is a synchroniser stage or is not read before pd_sync falls. Those two edges also flush the gated dir and phase synchronisers, so the wake-up starts from fresh samples.

The path from pd_req to the gate's enable is asynchronous and must be excluded from timing in the flow. The gate brings the sequencer's power-down current, with clk running, from 94.1 µA with free-running synchronisers to the figure of Sequencer layout flow, section 5 (design note 30).

## 9 Co-simulation

The sequencer runs inside ngspice through the d_cosim code model with Icarus. Its port vectors follow the module's declaration order, inputs first and then outputs, and each bus is listed MSB first. The smoke deck bench/cosim/sequencer_smoke.cir uses the models below.

    .model input_bridge  adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
    .model sequencer     d_cosim    simulation="ivlng" sim_args=["../rtl/sequencer.vvp"] delay=100p
    .model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

The input bridge uses one threshold, because a clock that passes through x gives Verilog a second rising edge. ngspice lowers the case of the sim_args path, so the path is relative to the run folder, build/cosim. Each output drives a kit sg13g2_buf_1 loaded with a 20 fF cap_cmim.

The make rules are in rtl/Makefile.inc, which the top Makefile includes. Their outputs go under build/.

| Target | Output | Action |
|---|---|---|
| sequencer | build/rtl/sequencer.vvp | extracts sg13g2_lgcp_1 from the kit's Verilog and compiles it with rtl/sequencer.sv and rtl/phase_lut.sv (iverilog -g2012) |
| sequencer-synth | build/rtl/sequencer_synth.log | reads both files with read_slang, the kit cells as Liberty black boxes, and runs synth and check |
| sequencer-smoke | build/cosim/sequencer_smoke.log | runs the smoke deck at typical and fails unless smoke_ok is 1 |

## 10 Smoke run

The smoke deck resets the sequencer, releases pd_req 0.1 ns after a clock edge and waits for ready with phase word 39. It then requests the backward direction and gives phase word 24 while the codes ramp down, with phase1 and phase0 3 ns behind the other bits, so every bit changes. The deck reads the expected codes and signs of both words from blaps/code_table.spice. The figures below were printed by `make sequencer-smoke` at typical (tt, 1.2 V, 27 °C) on commit 8d0ff00, and were the same before the synchronisers moved onto gclk.

| Figure | Value | Unit |
|---|---|---|
| wake_ns, pd_req release to ready | 150.2 | ns |
| swap_ns, dir_req to ready with the new word | 172.0 | ns |
| code_i_wake, code_q_wake (phase 39) | 15, 6 | |
| code_i_final, code_q_final (phase 24) | 7, 15 | |
| sign_i_final, sign_q_final, dir_final | 0, 1, 1 | |
| smoke_ok | 1 | |

The swap takes four ramp steps up to code 15 after the swap wait. The deck takes about 5 s on one thread.
