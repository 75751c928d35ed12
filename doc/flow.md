# Sequencer Layout Flow

## 1 Design

The sequencer (rtl/sequencer.sv, top module `sequencer`) is taken from RTL to a routed layout by the stock OpenROAD flow scripts on the ihp-sg13g2 platform. The settings are in flow/config.mk and the timing constraints in flow/constraint.sdc. The bench flow/run.py runs the flow from the project root, times the routed design at the slow and fast corners and prints three figures. The RTL is read by the slang front end, and the kit's clock-gate cell sg13g2_lgcp_1 stays as instantiated.

The bench works in $SIGNOFF_DIR when that is set, and in build/flow otherwise. It deletes the flow's own folders there first, so that every run starts from synthesis. Nothing is written under $FLOW_HOME or elsewhere in the repository.

## 2 Flow settings

The settings that differ from the platform's defaults are listed below.

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | timing repair sees both corners |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C.lib | taken from the PDK, a later revision than the platform's copy |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C.lib | as above |
| DIE_AREA | 0 0 180 180 µm | |
| CORE_AREA | 19.68 20.16 159.84 160.02 µm | origin on the 0.48 µm by 0.42 µm grid, room for the power ring |
| MAKE_TRACKS | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | tracks on the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | |
| CTS_CLUSTER_SIZE | 8 | fanout limit of 8 in the Liberty |
| CTS_BUF_DISTANCE | 50 µm | at 100 µm the gclk root drove 16 buffers |
| HOLD_SLACK_MARGIN | 0.1 ns | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | decap cells break rule M1.b |
| OR_SEED | 1 | |
| NUM_CORES | 2 | |

The track and global-route scripts are written by flow/run.py into the work folder, where flow/config.mk expects them. With the platform's own tracks, pin access took four times as long and detailed routing about twice as long.

## 3 Constraints

The clock clk has a period of 10 ns. Every input is driven by sg13g2_buf_4 and every output carries 10 fF. Input and output delays are 2 ns (20 % of the period) against clk. The timing derate is 0.95 early and 1.05 late.

All inputs are asynchronous to clk. The paths below are false paths, each into the first stage of its synchroniser.

| From | To | Reason |
|---|---|---|
| rst_n | reset pins of rst_meta, rst_sync_n | asserted without a clock, released through the reset synchroniser |
| pd_req | D of pd_meta, GATE of clock_gate | sampled by pd_meta, and a late gclk pulse is harmless while pd_sync is high |
| dir_req | D of dir_meta | two-flop synchroniser |
| code_i_req, code_q_req, sign_i_req, sign_q_req | D of word_meta | two-flop synchronisers, a word is taken only when two samples agree |

The path from pd to the GATE pin of the clock gate is timed as a clock-gating check. Removal and recovery from rst_sync_n to the gated registers are timed across the clk and gclk trees.

## 4 Figures

After the flow, the bench loads 6_final.odb in OpenROAD with both Liberty corners, reads the SDC, applies the derate, propagates the clocks and reads the flow's extracted parasitics (6_final.spef) at both corners. The worst slack of each kind over both corners is printed. Violations are the entries of the detailed router's final DRC report plus the nets that check_antennas finds on the final design.

The figures below were printed by `python3 flow/run.py` with $SIGNOFF_DIR set to a folder under /tmp, on 2 cores.

| Figure | Slow | Fast | Printed | Unit |
|---|---|---|---|---|
| setup_slack_ns | 4.889 | 7.224 | 4.889 | ns |
| hold_slack_ns | 0.265 | 0.111 | 0.111 | ns |
| violations | | | 0 | |

The worst setup path ends at the code_q registers, and the worst hold path runs from word_meta to word_sync at the fast corner. The routed block has 68 flip-flops, 32 clock buffers and 8589 µm² of cells, 45 % of the core.

Two runs in different folders gave the same database at every stage and the same figures. A run took 3 min 43 s and 3 min 57 s, of which detailed routing took about 2 min.

## 5 Limits of the bench

The router's own DRC is counted, not the kit's KLayout deck, and no LVS is run. Both corners use the one extraction that the flow writes. The bench exits with a non-zero code and prints no figure when the flow fails, a report or database is missing, or a figure cannot be parsed.
