# Sequencer logic bench

## 1 Design

The logic bench checks the sequencer in Icarus against its specification. bench/logic.py compiles two testbenches with rtl/sequencer.sv, rtl/phase_lut.sv, the kit's sg13g2_lgcp_1 cell (extracted as the sequencer make rule does) and the kit's sg13g2_udp.v, runs both and prints three figures. It works in $SIGNOFF_DIR when that is set, otherwise in build/logic, and takes about 2 s.

The reference model reads the code table on its own. bench/logic.py writes phase_table.hex into the run folder from blaps/code_table.csv, one 10-bit entry {sign_i, sign_q, code_i, code_q} a line, and the testbench loads it with $readmemh (plusarg +table). The generated look-up table is never read by the model, so a wrong entry in rtl/phase_lut.sv shows up as a difference. The script stops with an error if the table does not hold states 0 to 63 in order with codes 0 to 15 and signs 0 or 1, and the testbench stops if any entry is unknown after loading.

tests/logic/sequencer_bench.sv holds a reference model of the sequencer and compares every output with it once a clock cycle. It also checks the ready invariant and the other rules of the specification directly. tests/logic/reset_bench.sv checks that no output is unknown after reset.

The random stimulus is drawn from a fixed seed (2718) that is passed as `+seed`, so every run is identical.

## 2 Reference model

The model is written from the sequencer specification (Sequencer, sections 4 to 8), not from the RTL. It has its own reset synchroniser, pd_req synchroniser and clock gate, the gated dir and phase synchronisers, and the target capture, which takes a phase word only when two successive synchronised samples agree. Its target word is the table entry of the captured phase word. The bias sequence is kept as a stage (off, hold, swap, ramp, settle, ready) with a wait counted up from zero.

Every input is taken at the rising clk edge with its value before the edge. An edge reaches the gated part when, before it, pd_req or pd was low or either pd_req synchroniser stage held 0. The model steps its reset and pd_req synchronisers at every clk edge, which gives the same values as the design's synchronisers on gclk, since the gate stops only when they hold 1 and pd_req is high. The stimulus never changes an input on a clock edge (a change that would fall on one is moved by 1 ps), so the model and the device always sample the same value.

## 3 Checks

The checks below run at every falling edge of clk, from the first reset on. Each failed check adds one to the failure count.

| Check | Rule |
|---|---|
| Model | pd, dir, code_i, code_q, sign_i, sign_q and ready equal the model's, and target_dir and target_phase equal the model's target |
| Ready | ready is high only when dir equals the target direction and the codes and signs equal the table entry of the target phase word, at least SETTLE_CYCLES cycles after the last change of an output or of the target, and with a phase word that was presented whole on the pins |
| Power-down | pd high gives codes and signs 0 and ready low, and a synchronised pd_req gives pd |
| Reset | rst_n low gives pd high and every other output 0 at once |
| Direction | dir changes only with both codes 0 before and after the edge, reset aside |
| Liveness | with every input held for 40 cycles, ready is high (pd_req low, rst_n high) or pd is high (otherwise) until the next change |
| Directed | each directed case ends with ready, the expected word and direction within 40 cycles |
| Coverage | each kind of target change (word, dir, pd, reset) reaches the logic at least 10 times in each of hold, swap, ramp down, ramp up, settle and ready, at least 50 liveness windows are checked, and each of the 64 phase words passes the ready check at least once in each direction |

A coverage shortfall counts as a failure, because a case that was never exercised was never checked.

## 4 Stimulus

The directed cases come first. They are listed below.

| Case | Stimulus |
|---|---|
| Wake-up | reset, pd_req released, word with 4 ns skew |
| Word during a direction change | dir_req toggled, then three skewed words that the logic takes in the ramp down, the swap wait and the ramp up |
| dir_req withdrawn | dir_req toggled and restored within the ramp down, and again within the ramp up |
| pd_req pulse | a 15 ns pulse in the ramp down, a 3 ns pulse between two edges in the ramp up, and a 12 ns pulse in the wake-up ramp |
| Word 31 to 32 | four changes each way, every bit changing, with 6 ns skew and a clock edge inside it, low bits first or high bits first, with only the entries of 31 or 32 ever applied |
| Word sweep | every phase word forward in steps of one, then every word backward in steps of 37, each with a random skew of up to 8 ns, each waited for at ready |

Random stimulus follows until 25,000 cycles have been checked. It mixes held periods of 45 to 80 cycles, bursts of 1 to 10 changes on every input, and bursts aimed at one stage of the model, which is provoked first by a wake-up or a direction change. A new phase word is random, one up or down, or one or more bits flipped. Each phase bit changes at its own time within up to 8 ns. A word change starts at least 11 ns after the last bit of the one before, so the whole-word rule of section 3 holds for the design.

The log lists how often each kind of target change reached the logic in each stage. In the run of section 6 the phase word changed the target 381 times in hold, 49 in swap, 54 in the ramp down, 67 in the ramp up, 118 in settle and 286 in ready.

## 5 Reset test

Three sequencers run side by side with known inputs. The first has rst_n low from time zero, so Icarus sees no falling edge and its outputs stay unknown until the first rising clk edge applies the reset through the synchroniser. The second starts from x and the third from 1, and both are asserted at 2.3 ns. Every output bit is sampled just after every rising edge and at every falling edge from the first rising edge on, for 20 cycles in reset, 80 cycles through release, wake-up and a direction change, and 4 cycles after a second reset. Right after the asserting edge the second and third sequencers are sampled once more. Unknown bits are counted, and a known output other than its reset value while rst_n is low counts as a failure.

## 6 Figures

The figures printed by bench/logic.py are listed below. They come from `signoff sim signoff/blaps.toml logic --corner typ` on commit 8d0ff00 (1.5 s).

| Figure | Meaning | Value |
|---|---|---|
| failures | failed checks in both testbenches | 0 |
| cycles | clock cycles checked against the model | 25061 |
| unknown_outputs | unknown output bits after reset | 0 |

All 64 phase words passed the ready check in each direction. The script exits non-zero and prints no figure if a testbench does not build, vvp fails, a testbench ends before its closing line, a figure cannot be read, the code table cannot be read, or fewer than 25,000 cycles were checked.

## 7 Planted fault

tests/faults/ready_early.patch removes the settle count, so ready rises at the first edge after the codes and signs reach the target. Applied with `patch -p1` to a copy of commit 8d0ff00, it made bench/logic.py print failures = 4694.

A wrong look-up table is caught by the model too. On a copy of the same commit with the entry of phase word 33 changed by hand in rtl/phase_lut.sv (code_q 7 to 6), bench/logic.py printed failures = 219, and the coverage check found phase 33 never passing the ready check in either direction. That case is not a planted fault of the sign-off configuration.
