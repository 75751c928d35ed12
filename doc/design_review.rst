==============================================================================
Design review
==============================================================================

The plan was reviewed before design work against concrete failing cases. The
table below keeps each fault, its severity, the fix taken and the test or run
that covers it. Where a covering bench is not built yet, the case is listed in
``signoff/pending``.

1 Findings
==========

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Mean gain misses -12 dB at slow and cold: Vov of 0.13 V leaves fT
       near 27 GHz, and every Q = 10 coil and the lumped Wilkinson lose more
       than the first budget allowed.
     - Serious
     - Budgets re-drawn from the Q = 10 bounds. The pair gain is printed
       first by the core bench, with M1's fT.
     - ``core.pair_gain_db`` and ``core.m1_ft_ghz``;
       ``states.gain_mean_db`` at slow and cold.
   * - R2
     - Steering the input gate leaves the feed bypass charged by the DAC
       current alone (77 ns at code 1), and a direction change starts the new
       stack with its input gate at vdd.
     - Serious
     - Top-gate steering. The input gate sits at ``vg1``, a low-impedance
       1:8 replica node, and code 0 pulls the top gate to ground. The
       direction swaps while the codes are 0.
     - Wakeup bench in a code-1 state; ``wakeup.swap_peak_ratio`` during the
       direction change.
   * - R3
     - The amplitude law and its drift with corner break the quantisation
       budget while the table stays fixed at typical.
     - Moderate
     - Top-gate steering; the table is searched on the typical and the
       slow and cold cascades together (design note 27), and the table bench
       prints its error on each corner's block model cascade.
     - ``table.table_phase_rms_deg`` at every corner;
       ``states.phase_rms_deg`` at fast and hot.
   * - R4
     - The phase budget closed for only 0.63 to 0.86 of mismatch runs, and
       had no line for the BM sign error or the stack's phase against code.
     - Serious
     - Deterministic terms held to 2.2 deg at slow and cold, mismatch to
       1.2 deg at 1 sigma.
     - States bench with 40 samples at slow and cold;
       ``core.path_phase_spread_deg``; ``bm.bm_sign_error_deg``.
   * - R5
     - The sequencer raised ready with a stale word after a change during a
       direction swap, a withdrawn request or a skewed multi-bit change.
     - Serious
     - The sequencer keeps an invariant every cycle, captures a word on two
       equal samples and resets through a synchroniser.
     - Logic bench: the invariant against a reference model every cycle
       under random asynchronous word changes in every ramp and wait, and
       all 64 phase words at ready in both directions against the bench's
       own copy of the code table; planted fault ``ready_early`` on
       ``logic_failures``. Function bench gives the first backward word
       during the swap.
   * - R6
     - The wake-up figure could start late or compare against a zero final
       current.
     - Moderate
     - ``wake_ns`` is timed from ``pd_req`` released 0.1 ns after a clock
       edge, in three states, with a code-0 stack judged against its code-1
       current. The start-up bench adds a power-down pulse.
     - Wakeup bench; the planted start-up fault must fail ``start_up``.
   * - R7
     - The DAC gate line, loaded by about 30 units, settles too slowly from
       an 18 uA leg.
     - Moderate
     - The line is driven by an 8-unit master diode carrying 0.27 mA.
     - ``wakeup.line_settle_ns``.
   * - R8
     - A feed switch with vdd across it leaks at fast and hot, and the
       sequencer's clock keeps running in power-down.
     - Moderate
     - Both feeds of each pair go to vdd in power-down, every stacked gate is
       pulled low, and the sequencer's clock passes a kit clock-gate cell.
     - ``wakeup.pd_ua`` at 85 C, which adds the flow's power-down estimate
       of the gated sequencer (``flow.pd_current_ua``) to the channel's
       transistor current. The first estimate was 94 uA from the ungated
       clock tree, so the reset and ``pd_req`` synchronisers moved onto the
       gated clock (design note 30).
   * - R9
     - An unstable internal mode is hidden from the channel's mu by the
       hybrid's load.
     - Moderate
     - Mu of each pair at its own ports, and an impulse at every pair's port
       and cascode nodes.
     - ``stability.mu_min`` (channel and pairs);
       ``stability.decay_ratio`` under the project's own row.
   * - R10
     - One ngspice process per state would start about 6,800 processes in CI.
     - Moderate
     - One process loops over the 128 states with alter. Every bench has a
       time limit.
     - Measured times in the README.
   * - R11
     - A leaking feed switch bent the low codes at 85 C.
     - Minor
     - Removed by top-gate steering, a driven input-gate bias and both feeds
       at vdd in power-down.
     - ``states.phase_rms_deg`` at fast and hot.
   * - S1
     - With the input gate biased above full-code current, M1 sits in triode
       at full code and loses gm at slow and cold.
     - Serious
     - ``vg1`` comes from a 1:7.7 replica whose input device hangs from its
       cascode's drain, so it passes just under full-code current at the
       intended Vds. Full code is capped by M1 at 4 % under 15 units.
     - ``core.sat_margin_v`` at full code. The margin of M2 is still a few
       tens of mV short of the plan's 50 mV (listed).
   * - S2
     - The binding rows are not run on the extracted core.
     - Serious
     - The core is drawn (``layout/core.py``) and judged extracted in
       ``signoff/core.toml`` of kind analog, with a planted layout fault.
     - ``signoff run signoff/core.toml``: DRC, LVS and ``core_similarity``
       on the extracted core. Every bench of ``signoff/blaps.toml``
       simulates the extracted core (folded, ``make folded``).
   * - S3
     - No run sets passives against transistors, the worst case for
       headroom.
     - Moderate
     - Slow and cold with passives bcs, and fast and hot with passives wcs,
       are added to the crossings. The core bench at the first gave 3.0 mA,
       M2 70 mV inside triode and -2.6 dB of pair gain; the second was clean.
     - ``make crossings`` runs the core, bm, startup and states benches at
       both and at three more crossings (``doc/crossings.md``). Still open
       (listed).
   * - R12
     - The revised bias point does not fit in 1.08 V: at full code, ss and
       -20 C the top gate would need 0.97 to 0.98 V against the DAC's cap.
     - Serious
     - The headroom sum was written out (design note 15). It cannot close
       with the gain kept, so the DAC unit's Vdsat was halved (109 mV for
       the top gate) and the shortfall split between M1 and M2.
     - ``core.sat_margin_v``, ``core.margin1`` to ``margin3``,
       ``core.top_margin_v`` and ``core.stack_ma`` at every corner; the
       crossings with passives bcs and wcs (``make crossings``). M2's margin
       stays open (listed).
   * - R13
     - A stiffer gate line cannot give each pair mu >= 1, and costs wake-up.
     - Serious
     - An rppd and MIM damper at each pair port (design note 17); the gate
       lines are unchanged.
     - ``stability.mu_min`` for the channel and each pair, 0.1 to 50 GHz,
       at every corner; ``wakeup.wake_ns`` in its code-1 state.
   * - R14
     - The extracted core grows the channel five times and breaks CI's time
       budget.
     - Serious
     - One slow-and-cold states run and one function run on the extracted
       core are timed before the switch, and CI is budgeted from them.
     - The measured times in the README.
   * - R15
     - A current band of 3.6 to 4.4 mA is exactly rppd's spread, so a V/R
       or constant-gm reference on rppd cannot hold it.
     - Serious
     - Constant-gm on rsil, whose temperature coefficient cancels the
       mobility's (design note 16). Its +-14 % spread is left, so the
       current falls 30 % at slow and cold, not 15 %.
     - ``core.stack_ma`` and ``startup.icore_ma`` at every corner and at
       both passive crossings; ``states.power_mw`` at typical.
   * - R16
     - Mismatch is judged per finger on the extracted core but analysed per
       instance on the schematic.
     - Moderate
     - The contribution run splits every device into fingers as drawn.
     - ``make mismatch-shares`` and its table in doc/mismatch_shares.md.
   * - R17
     - A stiffer top-gate drive frees no headroom at slow and cold, where
       the top gate sits 49 mV under the DAC's limit with the replica at the
       full-code current.
     - Serious
     - The full-code point and the headroom sum were stated first (design
       note 37). The loss along the path was itemised at slow and hot and
       refit (notes 35 and 36, not kept), and the stack current at slow and
       hot became the lever (note 40). No replica loop was built, because the
       codes 13 to 15 still space out where the DAC reaches its edge.
     - ``model.hybrid_gain_db``, ``section_gain_db``, ``bm_gain_db`` and
       ``wilkinson_gain_db`` at every corner; ``core.top_margin_v``,
       ``core.margin2``, ``core.step_14_15`` and ``core.step_13_14`` at every
       corner; ``states.gain_mean_db`` at every corner and crossing.
   * - R18
     - A reference that rises with temperature moves the worst case to
       ss, 1.08 V, 85 C with passives bcs and to fast and hot.
     - Serious
     - The reference's resistor is half rsil and half rppd, so the current
       rises about 20 % from -20 C to 85 C (design note 42). ss, 1.08 V, 85 C
       with passives bcs joined the crossings, and the port dampers were cut
       to 1.1 kohm for mu at fast and hot at 8.1 mA.
     - ``make crossings`` (ss_hot_bcs); ``stability.mu_min`` at fast and hot;
       ``states.power_mw`` at typical.
   * - R19
     - Wider replicas act on the smaller mismatch term and take the power
       budget.
     - Serious
     - The top-gate replicas' share was split into its length and threshold
       terms (design note 38). The length term is the larger, so the judged
       netlist keeps the replica fingers one device a finger, as sign-off's
       extraction draws them, at no cost in power.
     - ``make mismatch-shares`` with the term runs (doc/mismatch_shares.md);
       the mismatch row in CI; ``make mismatch-yield`` (doc/mismatch_yield.md).
   * - R20
     - The CI budget was read from the faster of two runs of the same
       circuits.
     - Moderate
     - One slow-and-hot states run (146 CPU-s) and one function run
       (226 CPU-s) were timed before the corner was added, and CI was
       budgeted from 138 CPU-minutes.
     - The whole CI on 8 cores, timed in the README.
   * - R21
     - A gain trim that scales the stack currents moves each path's phase
       through the cascode-node poles and slows the code-1 gate lines, so
       state 0 moves by about 12 deg and the wake-up nears 200 ns at slow
       and cold.
     - Serious
     - Belongs to the gain-control work. The knob is to be chosen from the
       core bench's phase and gain at 0.4 to 1 times full-code current.
     - Not built. Listed in ``signoff/pending``.
   * - R22
     - The calibration accuracy cannot come from the comparator, step and
       detector budgets that fed it.
     - Serious
     - Belongs to the gain-control work: a ratiometric comparison with
       detector pair and comparator sigma at most 0.07 dB.
     - Not built. Listed in ``signoff/pending``.
   * - R23
     - The sequencer's invariant leaves the trim out, so a stale or
       interrupted trim passes the logic bench.
     - Serious
     - Belongs to the gain-control work: the applied trim joins the
       invariant's target.
     - Not built. Listed in ``signoff/pending``.
   * - R24
     - The table deviates from the specification, and the gain that would
       straighten the law was also claimed by the band and the aims.
     - Serious
     - One gain ledger at slow_cold and slow_hot over 13 to 15 GHz books
       each lever once, in the order locked rows, band rows, aims (design
       note 46). The deviation stays listed. The table built at typical
       alone is not yet run through CI's rows.
     - Design note 46, from the model bench's block gains at 13, 14 and
       15 GHz (``model.*_gain_13ghz_db``, ``model.*_gain_15ghz_db``);
       ``signoff/pending``.
   * - R25
     - CI cannot absorb the revision: the review run used 141 of 150
       CPU-minutes, and the trim rows, detector samples and band agreement
       each add more.
     - Serious
     - ``.ci/run`` prints its own wall and CPU time. The band rows read the
       states runs that CI already makes, and the model's band agreement
       adds two points to its channel run (108.7 against 110.1 CPU-s at
       typ). Every operating point goes to gmin stepping at once (design
       note 47).
     - The whole CI on 8 cores, timed in the README: 16.6 minutes and
       106.6 CPU-minutes in the run of commit 32fad2f.
   * - S4
     - The crossings of process, supply, temperature and passives break rows
       that every corner meets.
     - Serious
     - slow_hot became a corner of the sign-off, and ``make crossings`` runs
       the eleven crossings of the range with six benches.
     - ``make crossings`` (doc/crossings.md); crossings still missed are
       listed.
   * - S5
     - At 1.32 V and -20 C with slow devices the pair's Re(Y22)/Re(Y11)
       falls under 0.5, because the drain-to-source coupling of the top
       device gives the output port a negative conductance.
     - Serious
     - Not mended (design note 43). Listed.
     - ``core.is_real`` at every corner and crossing.
   * - S6
     - The folded top-gate replicas carry one length draw for all their
       fingers, which overstates their mismatch against the drawn core.
     - Moderate
     - The replica fingers stay one device a finger in the judged netlist
       (doc/layout.md).
     - The mismatch row in CI; ``make mismatch-yield``.
   * - S7
     - Newton's method from zero fails in every state, and benches refused
       operating points found by source stepping.
     - Serious
     - The kit's models carry no voltage limiting (design note 31). Stepped
       points are accepted only with a bias check of the same run: the
       reference and every stack at their intended currents (note 32). The
       transient fallback stays refused.
     - ``tests/test_bias_check.py``; the states bench at ss_cold_bcs in
       ``make crossings``; every sample of ``make mismatch-yield``.
