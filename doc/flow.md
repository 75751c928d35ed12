# Sequencer Layout Flow

## 1 Design

The sequencer (rtl/sequencer.sv with its phase look-up table rtl/phase_lut.sv, top module `sequencer`) is taken from RTL to a routed layout by the stock OpenROAD flow scripts on the ihp-sg13g2 platform. The settings are in flow/config.mk and the timing constraints in flow/constraint.sdc. The bench flow/run.py runs the flow from the project root, times the routed design at the slow and fast corners, estimates its power in power-down and prints seven figures. The RTL is read by the slang front end, and the kit's clock-gate cell sg13g2_lgcp_1 stays as instantiated.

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
| phase | D of phase_meta | two-flop synchronisers, a word is taken only when two samples agree |

The paths from pd, pd_meta, pd_sync and rst_sync_n to the GATE pin of the clock gate are timed as clock-gating checks. Removal and recovery from rst_sync_n to the other registers are timed on the gclk tree, which clocks every flip-flop.

## 4 Figures

After the flow, the bench loads 6_final.odb in OpenROAD with both Liberty corners, reads the SDC, applies the derate, propagates the clocks and reads the flow's extracted parasitics (6_final.spef) at both corners. The worst slack of each kind over both corners is printed. Violations are the entries of the detailed router's final DRC report plus the nets that check_antennas finds on the final design.

The figures below were printed by `make sequencer-pd` (`python3 flow/run.py --include bench/sequencer_pd.spice`, working in build/flow) on commit 8d0ff00, on 2 cores, in 1 min 43 s, of which detailed routing took 59 s. The run on commit 03b79fc, after flow/run.py joined the include's digest, printed the same figures.

| Figure | Slow | Fast | Printed | Unit |
|---|---|---|---|---|
| setup_slack_ns | 4.831 | 7.380 | 4.831 | ns |
| hold_slack_ns | 0.262 | 0.110 | 0.110 | ns |
| violations | | | 0 | |

The routed block has 52 flip-flops, 11 clock buffers, 4 clock inverters and 7735 µm² of cells, 41 % of the core.

## 5 Power in power-down

After timing, the bench sets the activities of power-down and writes report_power for each corner into power_down_slow.rpt and power_down_fast.rpt in the work folder. clk keeps its 100 MHz waveform from the SDC. pd_req and rst_n are held high and every other input low, with no transitions. The enable pin of the clock gate is held low, which stops gclk, so every flip-flop and the clock tree behind the gate carry no activity. The enable is set on the cell's pin because OpenSTA derives a gated clock's activity from the enable's own activity, and it cannot know that pd and both synchronisers hold 1 in power-down.

The bench reads the Total row of each report and divides each power by the nom_voltage of its Liberty file. It prints the figures below, with pd_current_ua held to the plan's budget of 3 µA by the project's stretch row sequencer_power_down.

| Figure | Corner | Meaning | Value | Unit |
|---|---|---|---|---|
| pd_leakage_ua | slow, 1.08 V, 125 °C | leakage power over 1.08 V | 0.412 | µA |
| pd_dynamic_ua | slow, 1.08 V, 125 °C | internal and switching power over 1.08 V | 1.250 | µA |
| pd_current_ua | slow, 1.08 V, 125 °C | their sum | 1.662 | µA |
| pd_current_fast_ua | fast, 1.32 V, -40 °C | total power over 1.32 V | 1.683 | µA |

The slow Liberty is the kit's only hot one. At 125 °C it is hotter than the 85 °C of the channel's power-down row, so its leakage is an upper bound on the leakage at 85 °C for the slow process. It is not a bound for the fast process, and its dynamic part at 1.08 V is lower than at the 1.32 V of the fast and hot corner. The fast Liberty, at 1.32 V but -40 °C, gives 1.683 µA. The figures were printed by the run of section 4.

Of the 1.35 µW of dynamic power in the slow report, the clock gate's own internal power is 1.24 µW and the switching of the clk net 0.01 µW. With the reset and pd_req synchronisers on a free-running clk, the same report gave 94.1 µA on commit e7f3423, almost all of it in the clk tree and those four flip-flops (design note 30).

The wakeup bench adds the slow corner's pd_current_ua to the channel's transistor current through bench/sequencer_pd.spice, which `make sequencer-pd` writes after a flow run. Its first lines give the command, the commit, the Liberty corner and the SHA-256 of rtl/*.sv, flow/config.mk, flow/constraint.sdc and flow/run.py, which holds the power-down activities. The script refuses to write it while any of those files holds uncommitted changes, and tests/test_flow_power.py fails when the digest no longer matches them.

## 6 Limits of the bench

The router's own DRC is counted, not the kit's KLayout deck, and no LVS is run. Both corners use the one extraction that the flow writes. The power is OpenSTA's estimate from Liberty tables and set activities, not a simulation. The bench exits with a non-zero code and prints no figure when the flow fails, a report or database is missing, or a figure cannot be parsed, including a power report without one Total row whose parts add up to its total, or a Liberty file without one nom_voltage.
