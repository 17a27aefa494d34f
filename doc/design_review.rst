Design review
=============

The plan was reviewed before circuit work, from the specification and the architecture alone, by hand
calculation. Each failing case below was worked through the plan, the plan was corrected, and the last
column names the run that covers it. No limit of the specification was eased. Rows 12 to 15 came from a
second reading of the plan and are kept with the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - After ``ready`` the stored threshold offset of about 5 mV sits across the stage 1
       pseudo-resistor multiplied by 1 + A1, so the element runs at its saturated off current. With a
       minimum device at ff and 85 C the threshold decays within tens of microseconds of CW.
     - serious
     - Long stacked pseudo-resistor devices with their gates beyond their sources, for under 5 pA at
       ff and 85 C. The hold time is stated from the measured drift.
     - ``make hold-time`` at every corner, and the ``core_hold_*`` rows (R3.9).
   * - 2
     - The replica copied only the diode and R_d, while the main detector current also drops across the
       gate-bias resistor. With 0.6 uA and 100 kohm the threshold moves from 42% to 30% of the step, and
       its sign flips past 350 kohm.
     - serious
     - The replica holds a copy of R_gb carrying the standing current, and a follower drives the gate
       bias and supplies the CW current.
     - ``decode`` prints ``threshold_frac`` at every corner.
   * - 3
     - A current source feeding the 0.8 Mohm replica node puts 350 nV/rtHz on the detector gate, about
       490 uV in band at ``env``.
     - serious
     - A follower drives the gate bias. Its input filter is shorted during the settle window and opened
       at ``ready``, which leaves a static kT/C offset.
     - ``noise`` row, with the bias path in the ``ready`` state.
   * - 4
     - With k = 4% and a linear detector the threshold is 42%, 69% and 102% of the step at 5%, 3% and
       2%, so 2% cannot decode.
     - moderate
     - k is chosen from the simulated detector for about 26% of the step at 5%.
     - ``decode_3pct`` stretch row, and the model's ``model_ber_2pct`` stretch row.
   * - 5
     - While stage 2 is in reset the splitter input sits at its trip point and draws microamps of
       crowbar current.
     - moderate
     - The splitter input is clamped to a rail while stage 2 is in reset and in power-down.
     - ``active_current``, the larger of the settle and data averages.
   * - 6
     - The wake budget adds to 7.3 us, and to 7.8 us at the worst synchroniser phase. Codes 6 to 15
       exceed 10 us with the old timeline.
     - moderate
     - A window of code + 1 cycles, default code 7, the legal range bounded by bias settling and the
       10 us wake.
     - ``wake`` row at the worst synchroniser phase, and ``make wake-codes`` at both ends of the legal
       range (doc/wake_codes.md).
   * - 7
     - At a short window the standing current is a few percent low when stage 1 is released, and the
       threshold lands at or below the zero level.
     - serious
     - Stage 1 is released only after the standing current is within 1% at the slow corner.
     - ``startup`` row (1% in 3 us) and ``wake`` row.
   * - 8
     - The kit's clock gate toggles its inverters even when closed, and synchroniser flops ahead of it
       add leakage, so the macro draws about 110 nA powered down.
     - serious
     - ``clk`` passes one gate driven by ``en`` before any flop. Sequencer leakage is budgeted from the
       cell SPICE at ff and 85 C, ten flops at most.
     - ``powerdown_current`` row at every corner, with ``clk`` running.
   * - 9
     - In reset the stage loop has two poles, and a minimum reset switch gives about 30 degrees. A bench
       that breaks the loop at the pseudo-resistor misses it.
     - moderate
     - Switch conductance of at least 1.5 gm C_in/C_L. The stability bench breaks the loop at the switch
       in reset.
     - ``stability`` row.
   * - 10
     - If vdd ramps with ``en`` already high, the flops can wake in the done state and the stages are
       never reset while ``ready`` reads high.
     - moderate
     - The datasheet requires ``en`` low while vdd ramps and for two cycles after. A power-on reset is
       later work.
     - Icarus reset test from unknown states (``seq_reset``).
   * - 11
     - A full-chain carrier run takes 7 to 8.5 CPU minutes, and a power bench with the sequencer in
       transistors over 16 us takes about 22 minutes a corner, so CI misses 30 minutes.
     - serious
     - Power-down and active current in separate benches, four mismatch samples a corner, each decode
       run held under 8 CPU minutes.
     - CI wall time, printed by .ci/run and recorded in the README.
   * - 12
     - The stage trip point follows vdd/2 while the stage 1 input charge is held, so a slow supply rise
       of about 12 mV after ``ready`` removes the 5 mV threshold margin and CW reads as zero. Every bench
       holds vdd constant.
     - serious
     - The port table must state how far vdd may move while ``ready`` is high, and decode cases with a
       step in both directions are needed. The stages now draw a fixed current through a header, so
       their trip point no longer follows vdd (Revision 2).
     - Supply-step project rows on the core bench (R2.4) and the decode run at tt with vdd stepped both
       ways.
   * - 13
     - The hold time was defined as the time for the whole margin to drain, so data that starts just
       within it meets no margin at all.
     - moderate
     - The hold time is defined as the latest end of data at which decoding and PWD still meet their
       limits, with a case at each corner that ends 236 us after ``ready`` (R3.9).
     - ``make hold-time`` (doc/hold_time.md), and the ``core_hold_*`` project rows on the core bench.
   * - 14
     - The word starts 0001 and ``data`` is 0 while not ready, so a stage stuck at 0 until 12.5 us scores
       its first three bits right and passes a 10 us wake row.
     - moderate
     - The wake bench sends 1010 and runs until all four bits are scored. ``t_first_bit_us`` is the
       time to the first bit after which every bit is right.
     - ``wake`` row, and the stuck-output cases of tests/test_measure.py.
   * - 15
     - Decode and PWD are bound on the extracted core, but both rows sit in a configuration of kind
       models, which judges the schematic.
     - serious
     - The core gets its layout and an analog configuration with DRC, LVS and extraction, and the decode
       bench uses the extracted netlist.
     - signoff/askrx_core.toml (DRC, LVS, extraction and ``core_pwd``), and signoff/askrx.toml, whose
       carrier benches simulate the core's reduced extraction (doc/reduced_core.md).
   * - 16
     - Found in the first block runs, after the plan was fixed. One kit flop leaks about 19.5 nA at
       ff and 85 C, so the eight flops of the sequencer alone draw 303 nA powered down, and the
       always-on kit cells of the top add about 60 nA more.
     - serious
     - The sequencer is power-gated by a PMOS header on ``en``, with isolation gates on the
       always-on rail and its reset held by an RC while the switched rail comes up. The delay cells
       and the ``ready`` buffer were dropped.
     - ``powerdown_current`` row at every corner, and ``active_current`` and ``wake``, which run the
       gated sequencer.
   * - 17
     - The pin gate passes a runt clock edge when ``en`` rises while ``clk`` is high, and the first
       synchroniser flop may or may not take it. If it does not, ``ready`` comes 0.24 us later than
       for ``en`` just after a falling edge, which the benches use.
     - minor
     - None in the circuit. The wake bench puts ``en`` just after a falling ``clk`` edge, and the
       0.24 us is kept in the wake margin (the row's figure plus 0.24 us is still under 10 us).
     - ``wake`` row, and the Icarus testbench, which accepts either outcome.

Revision 2
----------

The second revision of the plan (current-limited stages, the hold capacitor on vss, the supply-movement
rule, the drawn core under its own configuration) was read against the same three kinds of failure. The
rows below keep the numbering of that reading.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R2.1
     - The falling edge of ``en`` resets the sequencer's flops, but the reset is lost when their switched
       rail collapses. If the reset lifts before the rail is up, the flops wake in arbitrary states and
       can release stage 1 after one cycle or raise ``ready`` at once. The cosimulated benches have no
       supply to show it.
     - serious
     - The flops' reset is ``en`` through an always-on RC (200 kohm, 100 fF) held past the rail's rise.
       The first runs of the check also showed both reset lines pulsing low for about 1.35 ns at wake,
       because the isolation gates followed ``en_b`` while the sequencer's outputs still read 0. The
       isolation now follows the RC-delayed reset (doc/failure_isolation_glitch.md).
     - ``seq_window`` and ``seq_order`` project rows on the seq_wake bench, which runs the sequencer as
       kit cell SPICE on its switched rail, at every corner.
   * - R2.2
     - A core bench that drives ``env`` from a source behind R and C has one time constant on both
       edges, which shortens every one by about 1.05 tau, 157 ns of distortion before the core adds any.
     - serious
     - The core bench drives the core from a baseband copy of the detector: the detector leaf
       (askrx_peakdet: R_gb, the diode, the hold capacitor and R_d) driven from the envelope, with a
       replica of the same leaf for ``env_ref``.
     - ``core_pwd`` row of signoff/askrx_core.toml. The core bench and the decode bench are compared at
       tt in doc/askrx_core.md.
   * - R2.3
     - The carrier runs of the plan fill three waves of eight at about 17.5 CPU minutes each, so CI can't
       hold 30 minutes.
     - serious
     - Both typical supply steps in one decode run, the cases that need many runs (mismatch on the core,
       supply steps, the hold time) on the core bench without a carrier, and a faster decode run.
     - CI wall time, printed by .ci/run and recorded in the README.
   * - R2.4
     - A 50 mV fall from 1.1 V at the slow corner takes the header out of saturation and moves the
       threshold from 26% to 46% of the step, and a rise from 1.3 V leaves the kit's range.
     - moderate
     - Supply movement stays inside 1.1 to 1.3 V, so the slow corner steps up, the fast corner steps
       down and the typical corner both ways. The header keeps 217 mV of V_SD at the slow corner
       against the 86 mV that saturation needs.
     - ``core_supply_up`` and ``core_supply_down`` project rows (with their PWD rows) on the core bench,
       and the decode run at tt with vdd stepped both ways.
   * - R2.5
     - With the current fixed by a header the stage's transconductance is gm_n alone, so the stage is
       slowest when hot, and the header and ``pbias`` noise reach the output directly.
     - moderate
     - Both stages sized for bandwidth at every corner, the input NMOS given area for flicker noise, a
       long header, and ``pbias`` filtered in the core (askrx_hbias, with a filter of its own for
       stage 1). With the bias current lower at the slow corner, the lowest stage bandwidth came out
       at slow (4.3 MHz), not at fast.
     - ``noise`` row at every corner, and the stage bench, whose gain and bandwidth at each corner are
       in doc/askrx_core.md.

Revision 3
----------

The third revision of the plan (a threshold code over the MIM units, re-arm on CW, defined power-down
levels, the detector and the bias drawn as leaves) was reviewed in one pass by reading and hand
calculation, from the specification, the locked limits and the plan alone. Four serious and three
moderate faults came out of it. The detector and the bias are not drawn yet, so the rows below cover
the parts that are built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3.1
     - A power-down level device on the stage 1 input would sit there in operation with V_GS = 0 and
       0.3 to 0.5 V across it. Anything above about 6.5 pA spends the stored threshold within
       200 us.
     - serious
     - No device on either stage input. Minimum-length NMOS on ``en_b`` hold out1, out2, ``env`` and
       ``env_ref`` at vss, and each input follows its output through its own reset switch, which the
       isolation closes in power-down. The held currents and the hold time were the same with and
       without the four devices.
     - ``make hold-time`` at every corner with the devices in place (doc/hold_time.md), and the decode
       and hold rows at fast in CI.
   * - R3.2
     - The flops' reset came through the RC, so an ``en`` low pulse shorter than about twice the RC
       could stop the bias while ``ready`` stayed high over a threshold never set again.
     - serious
     - A minimum-length NMOS on ``en_b`` across the RC's MIM asserts the reset with ``en``. At
       0.3 um it was too weak for 1 and 2 ns pulses (doc/failure_seq_short_en_pulse.md), and it is
       3 um wide. A 1 ns pulse at slow still moves the chain while the flops keep ``ready``, so the
       datasheet asks for ``en`` low pulses of at least 5 ns.
     - ``make seq-pulse``: the whole macro with the sequencer as cell SPICE at slow and fast. From
       20 to 40 ns every pulse was a power-down with a full window, on the core's schematic with
       the 0.3 um device. With the 3 um device on the drawn core, 2 ns and longer at slow and 1 ns
       and longer at fast were power-downs (doc/seq_pulse.md).
   * - R3.3
     - With C_k fixed, the stored fraction spreads over a code's range by the ratio of the depths at
       its ends, so ranges of ratio 2.6 and 2.7 could not hold 0.3 to 0.6 of the step.
     - serious
     - Ranges split geometrically: 3 to 7, 7 to 15, 15 to 34 and 34 to 100% index. The unit counts
       (1, 3, 5 and 9) come from the detector's transfer at tt (doc/code_units.md). Even so one unit
       is too coarse at code 1, which stores about 0.7 of the step at 7%, and code 2 stores 0.60
       at 15%.
     - The model's fraction and PWD at both ends of each code, and ``make modes`` on the transistors
       at every corner (doc/modes.md).
   * - R3.4
     - Three more decode runs and the new configurations would take CI past 45 minutes.
     - serious
     - The code rows send the short word 0001 0111, about 0.55 of a decode run each, and .ci/run
       prints each configuration's wall time beside the total.
     - The clean-clone CI time in doc/ci_time.md.
   * - R3.5
     - A re-arm pulse applied as an asynchronous reset could clear ``ready`` and leave the clock-stop
       flop set, so the macro would stay deaf until ``en`` toggled.
     - moderate
     - ``rearm`` passes a two-flop synchroniser clocked from the pin gate, and only its synchronised
       level touches the window state.
     - ``seq_bench`` on the RTL and the netlist, with re-arm pulses shorter than, equal to and longer
       than two cycles, mid-window and after ``ready`` (doc/sequencer.md).
   * - R3.6
     - The plan had a re-arm bring ``ready`` 2 us sooner than a wake, while the window is the same
       count.
     - moderate
     - Timing corrected: the re-arm runs the wake's window.
     - ``core_rearm_to_ready``, the time from the release of ``rearm`` to ``ready`` on the drawn core.
   * - R3.7
     - The wake bench starts the stage inputs from either rail, and a rail start at fast pulls ``env``
       below vss, so an excursion rule judged there would fail on a start that the power-down levels
       never give.
     - moderate
     - The excursion rule is judged on the decode runs, which wake from the power-down levels. The
       wake bench keeps its rail starts, now forced at the ``en`` edge (doc/failure_wake_rail_start.md).
     - ``decode_wake_excursion`` at tt, slow and fast.

Held charge
-----------

The landed macro was read against its own benches once it met the specification. The core bench was
run with 200 us of CW after ``ready``, with and without the benches' shunt option, and the current into
each held node was taken device by device (doc/held_current.md). Two serious faults came out of it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 9 30 17

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R3.8
     - The carrier benches and the core bench set ``rshunt=1e12``, 1 pA/V from every node to ground,
       as large as the design's own leakage at the stage inputs. After 200 us of CW at slow it moved
       the stored threshold from 0.26 to 0.04 of the step and PWD to 180 ns. Without it the
       threshold still moved toward the one level at tt and slow, and that move came from ngspice's
       default gmin of 1e-12, which drew about 8 pA out of the stage 1 input through the inner nodes
       of its MIM units.
     - serious
     - No bench that judges held charge sets ``rshunt`` below 1e15, the core configuration and the
       macro's configuration set ``gmin=1e-15``, and an ``.ic`` on the few powered-down nodes that
       float holds them while the operating point is solved (doc/failure_bench_shunt.md). The noise
       bench and the model's chain deck keep a 1 Tohm shunt, because they judge a DC operating
       point, which stores no charge.
     - Every held figure run again: the decode rows, the stored fraction, the model and the hold
       rows, in the CI run that the README names.
   * - R3.9
     - The hold time was stated at the fast corner only. There the PMOS half of each reset switch
       leaked about 8 pA from its well into the stage input and the NMOS half about 3 pA, so the
       stage 1 threshold moved toward mid-step and the stage 2 input toward its trip point, and the
       fast row passed only with the detector's measured drift (+21.8 uV/us) added. That drift came
       from the follower's dummy switch, whose gate sat at vdd over the held input, and from the
       charge that the filter switch leaves on 100 fF, and the follower's mismatch can flip its sign.
     - serious
     - NMOS-only reset switches with a minimum input-side device, three coupling units on stage 2
       instead of two, no dummy on the follower's filter switch, and a 200 fF filter capacitor
       (400 fF slowed the start-up past 3 us at slow), and C_B retuned to 24 units. The detector now drifts -3.7, -3.1 and
       +7.6 uV/us at tt, slow and fast (doc/failure_hold_leakage.md).
     - ``core_hold_*`` rows at tt, slow and fast with the drift at both signs, ``make hold-time``
       per corner, and ``make held-current`` for the node currents.
   * - R3.10
     - Stage 1's release pulled ``env`` down about 17 mV, so ``data`` read zero on CW for 130 to
       190 ns after ``ready``.
     - serious
     - Break-before-make plate switch, release lines kept from ``env``, 2 fF return from ``sel_b``.
     - ``release_*`` rows.

Rows and their runs
-------------------

Every row of the two locked tables and every project row is judged by ``signoff run`` in CI, on the
configuration and bench below. The corners are tt (1.2 V, 27 C), slow (ss, 1.1 V, -25 C, wcs passives)
and fast (ff, 1.3 V, 85 C, bcs passives). "Extracted core" means that the bench simulates the drawn
core from its reduced extraction, with the bias, the detector and the top as schematics carrying
estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 18 22 30 30

   * - Row
     - Bench
     - Runs
     - Netlist
   * - decode_tt, decode
     - decode (askrx)
     - tt, and tt, slow and fast
     - extracted core
   * - pwd
     - decode (askrx)
     - four mismatch samples at each corner
     - extracted core
   * - decode_3pct (stretch)
     - decode (askrx)
     - every corner at ``mod_index = 0.03``
     - extracted core
   * - decode_supply_step (project)
     - decode (askrx)
     - tt, vdd stepped 50 mV down on CW and up in the word
     - extracted core
   * - decode_wake_excursion (project)
     - decode (askrx)
     - the nominal runs at tt, slow and fast, from the ``en`` edge to the release of stage 1
     - extracted core
   * - decode_code1, decode_code2, decode_code3 and their PWD rows (project)
     - decode (askrx)
     - tt, the short word 0001 0111 at 7%, 34% and 100%
     - extracted core
   * - release_cw_falls, release_word_edges (project)
     - release (askrx)
     - every corner, 3 us of CW after the wake's ``ready``, a re-arm, and 01 from 100 ns after ``ready``
     - extracted core
   * - active_current
     - active (askrx)
     - tt, wake and 3 us of data
     - extracted core, sequencer as cell SPICE
   * - seq_window, seq_order (project)
     - seq_wake (askrx)
     - every corner, the wake without a carrier
     - extracted core, sequencer as cell SPICE
   * - powerdown_current
     - power (askrx)
     - every corner, ``clk`` running
     - extracted core, sequencer as cell SPICE
   * - wake
     - wake (askrx)
     - every corner, stage inputs from either rail
     - extracted core
   * - noise
     - noise (askrx)
     - every corner, .noise in the ``ready`` state
     - schematic with wire-load estimates
   * - stability
     - stability (askrx)
     - every corner, stage loops and the follower loop
     - schematic with wire-load estimates
   * - startup
     - startup (askrx)
     - every corner, from zero current
     - extracted core as load
   * - model_pwd, model_ber_2pct (stretch), model_detector_fall (project)
     - model (askrx)
     - every corner, block runs and one short detector and core run
     - model, against the extracted core
   * - seq_bench, seq_reset
     - seq_bench (askrx)
     - Icarus, RTL and synthesised netlist
     - logic
   * - seq_route, seq_setup, seq_hold
     - seq_flow (askrx)
     - stock OpenROAD flow, timed at slow and fast with a 5% derate
     - routed standard cells
   * - core_pwd
     - core (askrx_core)
     - four mismatch samples at each corner
     - Magic's extraction of the core
   * - core_supply_up, core_supply_up_pwd, core_supply_down, core_supply_down_pwd (project)
     - core (askrx_core)
     - slow stepping up, fast stepping down
     - Magic's extraction of the core
   * - core_rearm, core_rearm_pwd, core_rearm_to_ready (project)
     - rearm (askrx_core)
     - every corner, a re-arm on CW 20% lower than at the wake, sequencer in Icarus
     - Magic's extraction of the core
   * - core_hold_tt_up, core_hold_tt_down, and likewise at slow and fast, each with its PWD row
       (project)
     - hold (askrx_core)
     - each corner, word ending 236 us after ``ready`` with the detector's drift at both signs
     - Magic's extraction of the core

The planted faults are patches in tests/faults/, each listed in its configuration with the row or
check that catches it.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Patch
     - Slip
     - Caught by
   * - filter_cap_node.patch
     - the follower's input filter capacitor on the wrong side of its switch, which also moves the
       model's noise figure
     - ``noise`` row (askrx)
   * - follower_cc_density.patch
     - the follower's Miller capacitor sized for ten times the MIM density
     - ``stability`` row (askrx)
   * - settle_short.patch
     - the settle counter compared one count short
     - ``seq_bench`` row (askrx)
   * - ck_in_cb.patch
     - a C_k unit wired into C_B in the drawn core
     - LVS (askrx_core)
   * - rd_length.patch
     - R_d drawn three times too long, which moves the model's fall time constant
     - ``model_detector_fall`` project row (askrx), only with ``--release``, because it reruns the
       model bench's carrier runs after the rest of CI
