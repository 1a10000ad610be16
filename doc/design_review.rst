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
     - preamp_gain row, met at the three corners on the schematic (worst 6.19 at ff_85C_1v89, tap 1). offset rows, missed at the three corners (sigma 9.1 to 12.3 mV, 30 samples), because the latch's own offset dominates.
   * - DR3
     - The kit's geometry factor on threshold mismatch raises a small pair to 2.0 to 2.5 mV and the total to 2.8 to 3.3 mV.
     - serious
     - Pair at L of at least 0.5 um and W.L of at least 12 um2, four common-centroid fingers.
     - offset rows, missed (the preamp's own share is about 1.4 to 1.6 mV sigma at tt_27C_1v80). Linearity rows not yet built.
   * - DR4
     - The input couples through the tap-side gates into the ladder. A 1 kOhm ladder moves middle taps by 1 to 2 LSB near Nyquist and the SNDR falls to 27.3 dB.
     - serious
     - Ladder of 0.15 to 0.3 kOhm, peak tap disturbance at most 0.25 LSB, dynamic tap error in the model.
     - ladder project row, unmet on the schematic: 0.553 LSB at tt_27C_1v80 with the 0.2 kOhm ladder (see the design failure notes). Model SNDR rows not yet built.
   * - DR5
     - An undecided latch for the whole half period needs a starting split far below double precision, so a row judged at the TSPC edge could never be met, and only the last bisection step was scored.
     - serious
     - The unresolved condition is taken at the falling edge of clk_late, every step within 1 uV is scored, and a separate bench sweeps a late t_16 up to past the TSPC edge.
     - metastable bench, met at the three corners on the schematic (latch split at clk_late 6.6 to 8.4 mV, worst error 1 LSB); late_decision project row, met at the three corners on the schematic.
   * - DR6
     - A TSPC output left between the rails would be resolved separately by each XOR chain, giving up to 16 LSB of error.
     - serious
     - gray_to_binary registers the Gray bits in static flip-flops before any XOR.
     - logic bench and late_decision bench. Not yet built.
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
     - slice_dc project row (at most 0.15 uA at the reset level, three corners) and power row (21.0 mW at tt_27C_1v80, calgray alone), both met on the schematic. The input capacitance is 1.66 pF, over the 1.5 pF target (see the design failure notes); the model that takes it is not built yet.
