Design review
=============

The plan was read by reviewers who had no part in it. Each finding below is a failing case that they worked through by hand, with the fix that the plan now carries.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR1
     - The clk_late delay covered only the latch, not the skewed inverter, NAND3 and driver. At the slow corner three lines turn on in turn and the bit lines hold the OR of three Gray codes (2 LSB off), and an all-ones reset state selects line 31.
     - serious
     - t_late covers a 4 mV overdrive through the whole t path at ss_m20C_1v71. A low latch reset level with a normally ratioed inverter gives the skew, and t is buffered.
     - metastable bench, word lines after clk_late (project rows): at most 2 and adjacent at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89. ramp rows at the three corners and sine rows at tt_27C_1v80, all met on the schematic.
   * - DR2
     - A 30-sample sigma scatters by 13 %, so a design at 2.6 mV fails the 3 mV limit for one seed in eight.
     - serious
     - Design ceiling of 2.3 mV, preamp gain at least 6 at every corner.
     - preamp_gain row, met at the three corners on the schematic (worst 6.18 at ff_85C_1v89, tap 1). offset rows, met at the three corners with the StrongARM latch (1.71 to 1.83 mV at tap 1 and 2.03 to 2.11 mV at tap 31, 30 samples), under the 2.3 mV ceiling (CI run of commit 6f0120d). With the first latch they missed (9.1 to 12.3 mV).
   * - DR3
     - The kit's geometry factor on threshold mismatch raises a small pair to 2.0 to 2.5 mV and the total to 2.8 to 3.3 mV.
     - serious
     - Pair at L of at least 0.5 um and W.L of at least 12 um2, four common-centroid fingers.
     - offset rows, met (see DR2). The latch's own offset at its input is 4.6 to 5.8 mV sigma, so the preamp pair and loads carry about 1.6 to 1.9 mV of the offset at vin. Linearity rows, met at the three corners (DNL within +0.34 and −0.45 LSB, no missing code, CI run of commit 6f0120d).
   * - DR4
     - The input couples through the tap-side gates into the ladder. A 1 kOhm ladder moves middle taps by 1 to 2 LSB near Nyquist and the SNDR falls to 27.3 dB.
     - serious
     - Ladder of 0.15 to 0.3 kOhm, peak tap disturbance at most 0.25 LSB, dynamic tap error in the model.
     - ladder project row. With the 0.2 kOhm ladder it missed (0.553 LSB at tt_27C_1v80), because the coupling is about 37 fF a slice, more than the review assumed. With the ladder lowered to 72 Ohm it is met on the schematic at the three corners (0.211, 0.220 and 0.205 LSB, CI run of commit 6f0120d). Model SNDR rows not yet built.
   * - DR5
     - An undecided latch for the whole half period needs a starting split far below double precision, so a row judged at the TSPC edge could never be met, and only the last bisection step was scored.
     - serious
     - The unresolved condition is taken at the falling edge of clk_late, every step within 1 uV is scored, and a separate bench sweeps a late t_16 up to past the TSPC edge.
     - metastable bench, met at the three corners on the schematic (deepest latch split at clk_late 0.39 to 26.8 mV, worst error 0, 0 and 1 LSB, CI run of commit 6f0120d); late_decision project row, met at the three corners.
   * - DR6
     - A TSPC output left between the rails would be resolved separately by each XOR chain, giving up to 16 LSB of error.
     - serious
     - gray_to_binary registers the Gray bits in static flip-flops before any XOR.
     - late_decision bench on transistors without the logic: every q sits at a rail when it is read, at the three corners, including t_16 held at mid-supply. The logic bench and late_decision with the logic on transistors wait for the logic and are not run.
   * - DR7
     - The metastable bisection and model runs pushed CI well past 30 minutes on 8 cores.
     - serious
     - Bisection at default tolerances to 1 uV and tight only afterwards; eight model seeds; faults on short benches; CPU time of each bench kept in the README. A reduced metastable deck was not taken, because it would need ideal sources in place of comparators.
     - CPU times of ramp, ramp500, sine, metastable and slice_dc in the README; CI wall time printed by .ci/run.
   * - DR8
     - Word lines stayed enabled past the TSPC edge, and the reset drove every t to 1 before clk_late rose.
     - minor
     - A word line rises only while clk_buf and clk_late are both low.
     - ramp and metastable benches at ff_85C_1v89, both met on the schematic.
   * - DR9
     - The output inverters conduct at the reset level and swing their load each cycle, and the larger pairs raise the input capacitance.
     - minor
     - 2.0 mW for the output inverters with at most 10 uA each at the reset level; input capacitance at most 1.5 pF as a delay term.
     - slice_dc rows for the StrongARM latch (DR17): a detector draws at most 0.11 uA over the balanced sweep. Power row 20.7 mW at tt_27C_1v80, calgray alone (CI run of commit 6f0120d). The input capacitance is 1.66 pF, over the 1.5 pF target (design failure notes); the model that takes it is not built yet.

Second review
-------------

A second reading of the plan and the specification found the cases below. Nothing was simulated for them, apart from the landed decoder, ROM and TSPC flip-flops driven from thermometer sources to see when q moves. Where a covering run needs gray_to_binary, the run waits for the logic, and the entry says so. Figures are from the CI run of commit 6f0120d unless another run is named.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR10
     - No clock was named for gray_to_binary. q settles 0.38 to 0.56 ns after clk rises, close to a routed clock tree's latency, so a Gray register on the rising edge could take some bits from one sample and some from the next (10000 reads as 31).
     - serious
     - The Gray register takes q on the falling edge of clk. The ramp bench prints the earliest and latest change of q after clk rises, and the flow uses them as the input delays of gray[4:0].
     - q_delay project row on the ramp bench, met on the schematic at the three corners (latest 0.446 ns at tt_27C_1v80, 0.554 ns at ss_m20C_1v71 and 0.373 ns at ff_85C_1v89, against 0.7 ns, CI run of commit 6f0120d). The flow's setup and hold rows wait for the logic and are not run.
   * - DR11
     - A Gray register on the falling edge and a binary register on the rising edge leave the XOR path half a period. At ss_100C_1v60 the flip-flop alone takes 0.70 to 0.83 ns, so code0 misses setup, and a Gray bit between the rails has no time to settle before the XORs fan it out.
     - serious
     - Both registers on the falling edge of clk, a whole cycle apart, for a latency of two cycles from the sampling edge to code4..code0.
     - flow setup row and late_decision with the logic on transistors. Both wait for the logic and are not run.
   * - DR12
     - The offset and preamp_ac benches measured one slice at mid-range. At ss_m20C_1v71 the bottom slice's tail loses headroom and its gain falls toward 3.5, which gives an offset sigma near 3.04 mV that no row would see.
     - serious
     - preamp_ac runs the preamplifier at taps 1, 16 and 31 and prints the worst gain and bandwidth with their taps. The offset bench searches the slices at taps 1 and 31 in the same run of each seed, and a project row holds tap 31 to the offset limit.
     - preamp_ac: the gain at tap 1 holds at 6.61, 6.83 and 6.18 at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89, so the feared loss of headroom does not occur, and the bandwidth is lowest at tap 16 (745 MHz at ss_m20C_1v71 with the StrongARM latch as load). offset_sigma and offset_sigma_tap31, met at every corner (see DR2), CI run of commit 6f0120d.
   * - DR13
     - The power row simulated calgray only. With calgray at 24.6 mW, the row would pass while the whole converter, with 0.7 mW of logic, draws 25.3 mW.
     - serious
     - sine.power_mw is to include gray_to_binary, simulated from a capacitance-only extraction of its routed layout. Until the logic exists, a pending row says that the figure is calgray's alone.
     - power_logic pending row. The power row gives 20.7 mW for calgray alone at tt_27C_1v80 with the StrongARM latch (CI run of commit 6f0120d), which leaves 4.3 mW for the logic.
   * - DR14
     - The logic's clock runs through power-down. Ten flip-flops at 400 MHz draw about 90 uA against the 20 uA power-down row, and the Gray register samples q nodes that float while clk_buf is held low.
     - serious
     - gray_to_binary gates its clock with pd through the kit's clock-gating cell and holds its registers in reset. The TSPC flip-flops get a pd-driven NMOS on their third stage, so q4..q0 are held high in power-down. The power-down current is taken on the same supplies as the power row.
     - powerdown project rows, met at the three corners on the schematic (0.27, 0.42 and 15.9 uA, every code right from the 10th, 12th and 8th conversion after pd falls, CI run of commit 6f0120d). The clock driver's input stage is a NAND2 with the inverse of pd. The logic's share waits for the logic.
   * - DR15
     - The CPU table left out the tap 31 runs, the model's fault and several project benches, and its stand-in was smaller than the converter. The total came to about 265 CPU-minutes, which on a 2-core machine exceeds CI's 120 minutes.
     - serious
     - Every bench and fault is in the table at 1.2 to 1.5 CPU-seconds a nanosecond, about 210 CPU-minutes in all. The two offset taps share one run a seed. The total must not grow past this.
     - CPU time of each bench in the README. The CI run of commit 6f0120d took 18.4 min on 8 cores and about 133 CPU-minutes, with every linearity run converging. The first run of commit 408c146 took 30.8 min and 191 CPU-minutes.
   * - DR16
     - The Gray register's setup margin was given as 0.7 ns. With the input buffer (0.29 ns) and the register's setup time (0.39 ns) it is the clock tree's latency plus about 0.01 ns, near 0.3 ns, and less at a 45 % duty cycle.
     - minor
     - The margin is stated with both terms. A project row holds the latest q change to 0.7 ns, the flow judges the rest, and the datasheet gives the duty-cycle range.
     - q_delay project row (met, see DR10). The flow setup row waits for the logic.

Third review: the StrongARM latch
---------------------------------

The first latch's offset led to a StrongARM latch, and the plan was revised for it. One reviewer read the revised plan, the circuit and its failure notes, with no simulation. Cases DR19 and DR21 rest on how a StrongARM behaves early in its evaluation and were reasoned, not measured. No limit was eased. Figures are from the CI run of commit 6f0120d unless another run is named.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR17
     - The slice_dc rows held the detector's threshold 0.25 V above the latch's reset level. A StrongARM resets to vdd, so a correct circuit would fail, the planted fault could no longer be made, and a balanced latch between the rails would have no row.
     - serious
     - A balanced latch swept in common mode from vdd to 0 V must keep t above 0.9 vdd with at most 10 uA in each detector, and t must fall only once the split exceeds 0.25 V, at every common mode. The planted fault is a plain inverter on latp in place of its detector.
     - slice_dc rows slice_balanced_t, slice_detector_current and slice_split_to_fall, met at the three corners on the schematic (CI run of commit 6f0120d): t stays at vdd at every balanced level, a detector draws at most 0.11 uA, and the smallest split that pulls t down is 0.52, 0.59 and 0.46 V at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89. The fault output_inverters_plain fails slice_balanced_t and slice_split_to_fall. On the metastable bench the same fault keeps the worst error at 1 LSB and misses trip_shift by 3.9 mV (the record of make fault-metastable).
   * - DR18
     - The metastable bench kept its bracket when it switched to tight tolerances. The switch moved the simulated trip point, every later step decided high, and the trial ran 19.7 CPU-minutes at tt_27C_1v80.
     - serious
     - After the switch the bench takes a fresh bracket, stepping out from the last midpoint by 1, 10 and 100 uV until both decisions appear, then bisects on. At most 10 CPU-minutes at each corner.
     - metastable rows, met at the three corners on the schematic (CI run of commit 6f0120d): worst error 0, 0 and 1 LSB and deepest split 0.52, 26.8 and 0.39 mV at clk_late, at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89. The switch moved the trip point by 3.8, 1.6 and 6.1 uV, and the fresh bracket held it. The runs took 9.1, 8.8 and 8.3 minutes in that run, and 10.0 to 10.7 CPU-minutes in single runs with other simulations beside them (commits a3c2a4f and 76e1759).
   * - DR19
     - The linearity search steered on latp − latn read 0 to 40 ps after clk_buf falls. A StrongARM's outputs stay at vdd early, so the split is near zero at any overdrive and every comparator falls back on bisection.
     - serious
     - Steer on a read timed from the latch's own evaluation start and ignore reads below a noise floor. A value in every run, at most 8 CPU-minutes, and the agreement with a plain bisection recorded at the three corners.
     - linearity rows, met in 9 of 9 runs on the schematic (CI run of commit 6f0120d): DNL within +0.34 and −0.45 LSB and no missing code at the three corners, in five to seven staircases and 3.4 to 3.9 minutes a run. The search steers on the time at which \|latp − latn\| reaches vdd/2, after steering on the drains and on the early output split both failed (design failure notes). The record of make linearity-check puts the staircase within 0.006 LSB of a plain bisection at the three corners (commit a99eac2).
   * - DR20
     - model_match scored a model transition against the far end of the ramp's 0.25 LSB step, so a perfect model scores 0.125 to 0.25 LSB, while the kick-back shifts trip points in a way the model does not carry.
     - serious
     - model_match runs its own ramp at eight samples a code, places each transition at the middle of its step and prints the half-step beside the figure. The model computes each tap's kick-back shift from the charge one slice draws at its edge.
     - model_agreement row, met at tt_27C_1v80 on the extracted row (CI runs of commits 0d561fa and 2794127): the largest distance between the model's transitions and the transistor ramp's is 0.097 LSB against a half-step of 0.067 LSB, and the distances average −0.009 LSB. The model carries the kick-back into the ladder and, since the first model_match run missed by 0.061 LSB on average without it, into vin through the 50 Ohm source (design failure notes). The same runs' model bench puts the ladder's kick-back shift at tap 16 at 0.10, 0.01 and 0.36 mV at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89.
   * - DR21
     - The kick-back lands while the StrongARM still integrates, so it moves trip points, and no row bounded the shift in mid-ladder.
     - serious
     - A project row holds the metastable bench's mismatch-free trip point of comparator 16 within 0.1 LSB of its tap. The ladder bench holds vin still and prints the kick-back left at the next sampling edge, held to 0.1 LSB.
     - trip_shift row, met on the schematic: 0.045, 0.051 and 0.009 mV at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89, and 0.167 and 0.079 mV at the crossings (Crossings). ladder_kickback row, met: 0.0012, 0.0029 and 0.0057 LSB (CI run of commit 6f0120d). Without mismatch the offset bench puts the trip points of the slices at taps 1 and 31 at 0.63 and 0.54 mV from their taps at tt_27C_1v80, 0.49 and 0.43 mV at ss_m20C_1v71, and 0.78 and 0.68 mV at ff_85C_1v89 (commit a6e0008).
   * - DR22
     - The CPU table predated the measured times. The built project would need about 234 CPU-minutes or more, and on a slower machine of the same kind a fresh clone's CI ran out of time.
     - serious
     - The table is rebuilt from measured times, every time-out is at least three times its bench's CPU time on the slower machines, and transient decks use KLU where their figures are unchanged.
     - CPU time of each bench in the README, and the wall and CPU time that .ci/run prints. The CI run of commit 6f0120d took 18.4 min on 8 cores and about 133 CPU-minutes, against the rebuilt table's 245 on the schematic. Every time-out is at least six times its bench's time in that run. KLU gave the same ramp figures as Sparse in 331 s against 515 s (commit 70afa63).

Fourth review: the converter at the crossings
---------------------------------------------

The converter of the third review was run outside CI at the crossings that the plan names, its metastable bench was read step by step, and its circuits were read. One reviewer then read the revised timing window by reading only. No limit was eased. Figures are from the CI run of commit 5729d47 unless another run is named.

.. list-table::
   :header-rows: 1

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR23
     - The latches' reset state reads as all ones and selects line 31. clk_late fell before t30 and t31, so wl31 rose in every step of the metastable bench (0.60 to 0.94 V), and at ff_85C_1v89 with 1.71 V three word lines rose after clk_late. A longer pulse on line 31 (Gray 10000) adds 16 LSB to any code from 0 to 15.
     - serious
     - clk_late falls after the select of a comparator with 4 mV of overdrive has risen: four more inverters in the delay line, NAND3 pull-ups of W=2 on below and here. The word-line stack has select_n next to the word line, so the charge of its inner nodes stays off a line that is not selected.
     - word_line_excursion row (metastable, at most 0.1 of vdd, every corner and at ff_85C_1v71 in crossings.toml), select_before_late and word_line_4mv rows (timing_window, every corner and at ff_85C_1v71). Met: word_line_excursion 0.005, 0.004 and 0.005 at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89 and 0.005 at ff_85C_1v71, against 0.436 at tt_27C_1v80 on commit 066dc1d before the mend. wl31 with comparator 31 at 4 mV stays at most 0.008 of vdd (0.011 at ff_85C_1v71).
   * - DR24
     - A decision just after clk_late turns one line off before the bit lines that two codes share have discharged, and the next line must discharge them before capture. At 500 MS/s and ss_m20C_1v71 the ramp read code 0. DR23's mend takes time from the same window.
     - serious
     - The window is budgeted on both sides from measured times (README, timing window), the line-below path is made faster, and the metastable bench scores every step.
     - metastable_every_step row (every corner). The late-decision margin record at 2.5, 2.25 and 2.0 ns at ss_m20C_1v71. Met: 1 LSB at the three corners, at ff_85C_1v71, and at the other four crossings outside CI (Crossings).
   * - DR25
     - The tap disturbance grows with the ladder's resistance, and ff_85C_1v89 with res and cap high gave 0.260 LSB against the project row's 0.25.
     - minor
     - Ladder segments of res_generic_po W=64 L=2.6 (63 Ohm in all) with the bias taken from vrefp.
     - ladder_disturbance_res_high row in crossings.toml at ff_85C_1v89_rhigh. Met: 0.235 LSB.
   * - DR26
     - The bias current came from a resistor to vdd and fell about 14 % at 1.71 V, so the preamp gain at ff_85C_1v71 was 5.55 against the project row's 6.
     - minor
     - The bias resistor runs from vrefp, a bench-supplied reference that does not follow vdd, and is shorter (L=18), so the tails carry 181 µA at tt_27C_1v80.
     - preamp_gain_low_supply row in crossings.toml at ff_85C_1v71. Met: 6.15 (tap 31).
   * - DR27
     - A replica that releases clk_late when its own t falls would fire before line 31's select has risen, because select_n rose 0.23 ns after its input at ss_m20C_1v71 with the first NAND3 pull-ups.
     - serious
     - No replica is used. The early bound is measured through the line driver: the timing_window bench times select_n of line 31, not t31, against clk_late.
     - select_before_late row (timing_window): met at 53, 91 and 31 ps at the three corners and 24 ps at ff_85C_1v71. The NAND3 now raises select_n 45 to 76 ps after t31 falls at code 0.
   * - DR28
     - A threshold of a few LSB leaves out a neighbour with 1 LSB of overdrive less its offset, whose late line gives three lines in turn (2 LSB).
     - serious
     - The budget's rule is kept: clk_late falls after the select of a comparator with 4 mV of overdrive.
     - timing_window drives comparator 31 4 mV below its trip point. word_lines_late and word_lines_adjacent rows (metastable, every corner and at ff_85C_1v71).
   * - DR29
     - With DR23's mend the early side moves later, and the late side had less than 0.25 ns to spare at ss_m20C_1v71. The capture edge cannot move later, because the latch reset drives every t to one within 0.13 ns at ff_85C_1v89.
     - serious
     - Time was bought in the path after a late decision: the inverter on above at W=2 and W=1.4, and the word-line stack at W=10. Attempts on the detector and t buffer were slower and were not kept (Design failures). The clock's duty-cycle range is stated in the README.
     - late-decision margin record (make late-decision-margin). On commit 5729d47 the slow corner reads within 1 LSB at 2.5 and 2.25 ns and not at 2.0 ns, where it passed before the mend (commit 085f878), so the late side's spare at 400 MS/s fell from at least 0.25 ns to between 0.12 and 0.25 ns. ramp500 at ss_m20C_1v71 still sees every code (stretch row held) but reads one conversion 22 LSB off.
   * - DR30
     - A replica comparator held near its trip point, with its own offset and noise, can stop clk_late or make it fall late at random in some dies.
     - serious
     - Not applicable: clk_late comes from a fixed chain of inverters after clk_buf, with no comparator in its path.
     - timing_window at the three corners and five crossings (Crossings).
   * - DR31
     - The late side was measured only on comparator 16, whose lines carry one and two ROM cells. Line 21 carries five.
     - serious
     - late_decision also sweeps t22 (lines 22 and 21) and t11 (lines 11 and 10). One word-line driver serves every line, sized for line 21 (stack W=10).
     - late_decision row on the worst of the three lines, every corner. Met: 1 LSB on every line at the three corners, and at the five crossings outside CI (Crossings).
   * - DR32
     - Slow devices when hot: the loads rise 5 %, so the bandwidth is 578.5 MHz at ss_85C_1v71.
     - minor
     - Loads at W=0.69 µm, outputs straight up on metal3, balanced by a stub on outp.
     - preamp_bandwidth_hot row in crossings.toml. Met: 608 MHz.
