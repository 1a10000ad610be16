Design failures
===============

Each note gives a failure met while building Calgray, its cause and what was done about it. Figures name the bench and corner that gave them.

The first latch
---------------

The first latch released a reset switch (NMOS, shorting latp to latn) and two tail switches at the same falling edge of clk, with a PMOS and an NMOS cross pair above an NMOS input pair. It was replaced by a StrongARM latch, because its offset could not meet the specification's 3 mV.

- Its cross pairs regenerated with their own threshold mismatch, because the preamp acted only through the small imbalance left on latp and latn at that edge. The offset bench gave 10.2, 11.8 and 12.3 mV sigma at tap 1 and 9.1, 9.9 and 12.1 mV at tap 31 (30 samples at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89, commit 408c146). The latch's own offset at its input was 60 to 68 mV sigma, and the preamp's gain of 6.6 divided it.
- Three attempts were made on it. Tail switches on an inverted clock put 25 of 30 samples more than four LSB from their taps. Resizing the input pair, tail and reset switches reached 6.85 mV at tt_27C_1v80, because the PMOS cross pair, which carries the input pair's whole current in reset, stayed at a sensitivity of about 0.55 mV at vin per mV of its threshold. A StrongARM latch, the third attempt, met the limit.
- It drew 102 to 104 uA at 400 MS/s (tt_27C_1v80), mostly crowbar current through the shorted cross pairs.
- Its balanced level while clk was low (0.74 to 0.78 V) sat 0.10 to 0.18 V below a plain inverter's threshold, which is why the output inverters first sensed one latch node against the other.

Preamplifier bandwidth and input capacitance
--------------------------------------------

The pair size is set by the offset budget (L of 0.5 um and W.L of 12 um2 a side), so about 16 fF of drain junction and overlap sits on each output beside the latch input and wire. The load resistor was chosen for a gain of at least 6 at ff_85C_1v89, where the gain is lowest. The -3 dB bandwidth at tap 16 is then 912 MHz at tt_27C_1v80 against the plan's 1.0 GHz target, and 782 MHz at ss_m20C_1v71 against 750 MHz (cell testbench, stand-in latch load). A load of L=18.3 um reached 1.0 GHz but would leave the ff gain near 5.8. We kept the gain. The locked bandwidth limit of 600 MHz applies to the extracted row and still has about 23 % of margin at ss.

The same pair gives 66 fF of input capacitance a slice, 1.66 pF for all 32 slices with vin at tap 16 (tt_27C_1v80), against the plan's 1.5 pF. The delay term of the SNDR budget grows with it and goes into the model.

The kit characterises res_high_po only at widths of 0.35, 0.69, 1.41, 2.85 and 5.73 um, so the loads moved from W=1.1 L=20 to W=1.41 L=25.95, which keeps 6.26 kOhm by the kit's head and body equations. With the StrongARM latch as its load, preamp_ac gives a worst bandwidth of 864, 745 and 1016 MHz and a worst gain of 6.61, 6.83 and 6.18 at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89 (tap 16 and tap 1). The latch's input pair is about 20 fF a side, so the slow corner's bandwidth is now just below the plan's 750 MHz goal for the extracted row, on the schematic.

Gross errors at 500 MS/s at the slow corner
-------------------------------------------

The ramp500 bench at ss_m20C_1v71 saw every code, so the stretch row all_codes_500 holds there. Two samples still read code 0 where the input was at codes 20 and 21 (vin of 1.3912 V and 1.4100 V), which gives 2 reversals and a worst error of 21 LSB. Code 0 is the Gray word 00000, so no bit line had discharged when the TSPC flip-flops sampled. At 500 MS/s the word line has 1.0 ns less t_late to discharge the bit lines, and the ROM path needs less than 0.45 ns for that. Both samples lay about 2.5 mV below a tap, where a comparator decides slowly. The waveforms of these two samples have not been examined yet. The 400 MS/s ramp at the same corner has no such error (worst error 1 LSB). No fix is made, because 500 MS/s is a stretch goal and its only row counts missing codes.

With the wider NAND3 stack of the line driver (see the note on t16 at mid-supply below), ramp500 at ss_m20C_1v71 has no reversal and a worst error of 1 LSB. The two samples now read codes 20 and 22 against ideal codes 20 and 21. Their waveforms were not examined, but the result points to the same slow gate with one input between the rails.

With the StrongARM latch (commit eb3af8d) ramp500 at ss_m20C_1v71 still sees every code, so the stretch row all_codes_500 holds, but 8 samples read code 0 where the ideal codes are 3, 8, 13, 17, 18, 21, 22 and 28. That gives 8 reversals and a worst error of 28 LSB, and the latest q change is 0.696 ns. Code 0 is the Gray word 00000, so again no bit line had discharged when the TSPC flip-flops sampled. A scratch rerun of the first failing sample (the conversion from the clk_buf edge at 51.4 ns, the same deck with word lines, sense outputs and latch nodes saved) shows the cause. Slice 4 decided low 0.55 ns after clk_buf fell, 0.15 ns after clk_late. Line 4 rose only to 0.53 V before its t fell, and line 3 reached 1.45 V only 0.05 ns before clk_buf rose, so the sense output of bit 1, which codes 3 and 4 share, was still switching at the TSPC edge and the register read 00000. At 400 MS/s the same late decision has 0.25 ns more, which the late_decision bench covers. No fix is made, because 500 MS/s is a stretch goal, its only row counts missing codes, and the 400 MS/s ramp at the same corner has a worst error of 1 LSB.

The inverter fault on the metastable bench
------------------------------------------

The planted fault gives the detector of t its source on vdd in place of latn, so it is a plain inverter on latp and a balanced latch is read by its common-mode level. slice_dc fails with it (at tt_27C_1v80 t falls to 0 V with both latch nodes at one level, and t falls with no split at all). `make fault-metastable` runs the metastable bench on a patched copy at tt_27C_1v80, and its record is doc/fault_metastable.txt. The worst error stays at 1 LSB with two adjacent word lines, but the trip shift row misses. The mismatch-free trip point of comparator 16 moves 3.9 mV from its tap, because t now falls while both latch nodes pass below the inverter's threshold during evaluation, before the latch has decided. A gross error needs t_16 to sit between the rails while the word lines are enabled. The late_decision bench holds t_16 at mid-supply, the state that such an error needs, and reads code 16 at every corner with the present line driver. It drives t from sources, so it does not exercise the faulted detector itself.

StrongARM detector speed
------------------------

The first StrongARM sizing (cross pairs and detectors of W=1, a W=0.42 L=8 keeper on the detector node with its gate on vdd) took 502 ps from the falling edge of clk to t at 4 mV of overdrive (tt_27C_1v80, cell testbench) and 658 ps at ss_m20C_1v71. The first latch took 207 and 391 ps.

The detector of t has its source on latn, so the high node of a decided latch must also feed it. latn dips to about 1.3 V while both nodes fall together, and a W=1 PMOS cross pair restored it only slowly against the detector's current. The keeper added about 14 fF of channel capacitance to the detector node, because a long device in its linear region puts half its gate capacitance on its drain. Tying the detector's body to its source was tried and was slower, because the well then loads latn.

The PMOS cross pair went to W=3 and the detectors to W=3, the keeper became an L=1 device with its gate on t, so it lets go as t falls, and the t buffer went to W=3 and W=1.5. The delay at 4 mV is now 323, 397 and 278 ps at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89. It is still longer than the first latch's at tt and ff, and the converter benches judge the result.

Tap disturbance from the input
------------------------------

The ladder bench runs the converter with the full-scale sine of the sine bench (61/128 of 400 MS/s through 50 Ohm) and takes every tap's deviation from its ideal value at each falling edge of clk_buf. The peak is 0.553 LSB at tap 15 (tt_27C_1v80), against the project row's 0.25 LSB. It falls where vin crosses mid-scale, at the steepest slope of the sine (0.35 V/ns), and the taps move in the direction of vin. With vin held at mid-scale the same figure is 0.014 LSB, so nearly all of it is dynamic.

Across the ladder the deviation follows k (32 - k) to within a few percent, which is the shape of an equal current injected at every tap. Every input pair couples vin into its tap, not only the pairs close to balance. The middle tap sees 128 segments' worth of resistance for such a current (806 Ohm with 6.3 Ohm segments), so the peak needs about 13 uA a tap, or about 37 fF of effective coupling a slice. The disturbance scales with the ladder resistance, so the plan's range of 0.15 to 0.3 kOhm cannot meet the row. A ladder of 0.15 kOhm would give about 0.41 LSB.

Clock kick-back is small by comparison. After a sampling edge with vin held, the tap of the peak moves by at most 0.015 LSB and is within 0.002 LSB of its operating point just before the next edge, against a budget of 0.1 LSB.

Less coupling from the input pairs was not tried, because the pairs' area is set by the offset budget. We lowered the ladder instead. Each segment is now res_generic_po W=56 L=2.6 (2.24 Ohm), and the ladder is 72 Ohm. The ladder bench then gives 0.210, 0.225 and 0.207 LSB at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89, and the row is met. The references now deliver 7.9 mA, and the sine bench's power rose from 21.0 to 24.0 mW at tt_27C_1v80. That leaves 1.0 mW under the 25 mW limit for gray_to_binary (0.7 mW in the budget), and none for a latch that draws more.
Power-down current while vbn discharges
---------------------------------------

The first powerdown testbench raised pd after two conversions and averaged the supply current from 8.5 to 18.5 ns later. It read 78 µA at tt_27C_1v80 against the 20 µA limit. vbn discharges through the bias's W=1 pull-down against the gate capacitance of the 32 preamplifier tails, and it was still at 0.35 V 10 ns after pd rose, so the preamplifiers still drew current. Between 43 and 53 ns after pd rose the current was 20.5 µA. At the operating point with pd high, which is the settled state, it is 17.5 µA, of which 17.4 µA is the clock driver's input buffer switching at 400 MHz. The testbench now starts from that operating point. No row judges the 30 ns that the converter takes to reach its power-down current, and the margin of 2.5 µA depends on the input buffer, which pd does not gate.

The clock driver's input inverter then switched with clk in power-down. It drew 17.4 µA at tt_27C_1v80, and the total was 35.7 µA at ff_85C_1v89, over the 20 µA row. The input stage is now a NAND2 of clk and the inverse of pd, and the pd NAND after it became an inverter sized to keep the delay from clk to clk_buf within 3 ps (tt_27C_1v80 and ss_m20C_1v71). A minimum PMOS ties the NAND's stack node to vdd in power-down, so no inner node floats whether clk stops high, stops low or runs. The powerdown bench gives 0.14, 0.11 and 15.9 µA at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89, and the row now holds at every corner. At ff_85C_1v89 the current is leakage, about half of it in the clock driver's large output devices.

Gross error with t16 at mid-supply at the slow corner
-----------------------------------------------------

The late_decision testbench holds t16 at mid-supply for a whole cycle, with t1..t15 high and t17..t31 low. At ss_m20C_1v71 it read code 0 (Gray 00000), which is 16 LSB from code 16. At tt_27C_1v80 and ff_85C_1v89 the same case reads 16, and at every corner each swept falling edge of t16 reads 15 or 16.

The waveforms at ss_m20C_1v71 show the cause. With t16 at 0.855 V the NAND3 of line 16 has one transistor of its NMOS stack barely on, so select_n of line 16 was still at 1.03 V 0.2 ns after clk_late fell. Its word-line driver then conducted only weakly, and wl16 reached 0.26 V just before clk_buf rose. The inverter of line 15 put not(t16) at 0.52 V, which kept line 15 off (wl15 at most 0.05 V). Bit lines 3 and 4 never fell below 1.706 V, so every sense output stayed low. At DC the same gate does pull select_n to 0.04 V, so the failure is the speed of the gate, not its threshold. A DC sweep of lines 15 and 16 shows that both word lines are on for t16 between 0.78 and 0.84 V and that one of them is always on.

We sized the line driver so that a t between the rails reads as a one in both gates that use it, and both gates then drive hard. The NAND3 stack went from W=1 to W=3, which puts the here threshold (word line at half supply, DC) at 0.72 V at ss_m20C_1v71, 0.74 V at tt_27C_1v80 and 0.75 V at ff_85C_1v89. The inverter on above went from an NMOS of W=0.42 to W=0.84, so line k−1 turns off once t_k is above 0.79 V, 0.84 V and 0.89 V at the same corners. Both thresholds lie below mid-supply, and the inverter's lies above the NAND3's, so both lines are on between them and no level of t_k leaves both off. With t16 at mid-supply, select_n of line 16 is at 0.18 V 0.2 ns after clk_late falls and wl16 crosses half supply 0.14 ns after clk_late (ss_m20C_1v71). The late_decision row is now met at the three corners, and also at ss at 85 C.

Note that a falling here input now turns its own line off later, at about 0.72 V, so the lower line takes over while both are on. This costs at most 1 LSB. select_n rises 0.23 ns after here crosses half supply at ss_m20C_1v71, against 0.15 ns before. The stack also adds 4.4 um of gate width to each t line, which raises the decoder's share of the t load from 5.8 fF to 11.5 fF (tt_27C_1v80). A t line then carries about 30 fF, above the 25 fF that the t buffer of the output inverters was sized for.

A first attempt with a W=2 stack and a W=0.42 PMOS on here also met the mid-supply case, but select_n then rose 0.37 ns after here crossed half supply at ss_m20C_1v71, so it was dropped.

Linearity search at the fast corner
-----------------------------------

In the run of commit 408c146, with the first latch, the linearity bench gave DNL and missing codes for samples 1 and 2 at tt_27C_1v80 only. The other seven runs stopped after eight staircases with comparators still unresolved, 13 to 17 of them at ff_85C_1v89. The search steered on the latch split 40 ps after clk_buf fell, and at ff_85C_1v89 the latch regenerated so fast that this split saturated within 1 mV of overdrive.

Linearity search on the StrongARM latch
---------------------------------------

Three ways of steering were tried on the StrongARM latch.

- The input pair's drains, read 20 to 60 ps after clk_b rises. Their split's zero sat up to a few mV from the latch's decision, because the drains do not carry the cross pairs' offset or the rest of the regeneration. Steps fell outside the decisions' bracket and crept by half a tolerance a staircase, and 7 and 11 comparators were left unresolved after eight staircases (tt_27C_1v80, samples 1 and 2, commit cb444ee on the StrongARM latch).
- latp − latn, read 40 to 400 ps after clk_b rises. Before about 160 ps the split's zero can still sit 1 to 2 mV from the decision, because the StrongARM keeps integrating after its outputs start to split. Comparator 13 of sample 1 read +13 mV at 100 ps at 1.253058 V, then reversed and decided low. One of three samples gave a value at tt_27C_1v80 (commit b5cc56a).
- The time at which \|latp − latn\| reaches vdd/2, taken as a signed exponential in the regeneration time constant. A wrong τ only bends this measure and keeps its zero at the trip point, so steps inside the bracket still converge. This is the search now used.

The replayed waveforms also showed that a trip depends on the cycle before it. Once the comparators below had finished, a comparator's cycle followed a step of 40 to 240 mV instead of about one LSB, and its trip moved by up to 0.6 mV, against 0.05 mV rms for the usual step (tt_27C_1v80, sample 3). A bracket built from both kinds of cycle need not close, so such a comparator now gets a lead-in cycle one LSB below its own level.

With the starting figures of tt_27C_1v80 at every corner, the search at ss_m20C_1v71 took 8, 8 and 7 staircases and 6.7 CPU-minutes a run, with no margin left. Each corner now has its own starting τ and crossing time, fitted from the runs of samples 1 to 3 (sample 3 at tt_27C_1v80), and the nine runs take five or six staircases and 3.8 to 5.0 CPU-minutes a run (commit 10217e1). The starting figures were fitted on the samples that the bench then runs, so part of that speed may not carry over to other seeds. They only set the first steps, because every run learns its own τ.

Metastable bench after the switch to tight tolerances
-----------------------------------------------------

The metastable bench bisects at default tolerances down to a 1 µV bracket and then changes to gear with tight tolerances. With the StrongARM latch the change moved the simulated trip point of comparator 16 by 2.4 to 6.3 µV (metastable bench at the three corners), so the old bracket no longer held it. In the first trial of this latch every later step decided high and the run took 19.7 CPU-minutes at tt_27C_1v80.

After the change the bench now takes a fresh bracket. It simulates the last midpoint again, steps out from it by 1, 10 and 100 µV until both decisions appear, and bisects on. Each step is judged against the trip point found with its own tolerances. A first version stopped once the latch split at clk_late was under 20 mV, but the StrongARM's split there grows by only about 7 mV per µV of input (tt_27C_1v80), so it stopped with a 4.5 µV bracket and no tight step within 1 µV of its trip point. The bench now also needs a bracket under 2 µV, and its script fails unless both ends of that bracket are scored. The run takes about 10 CPU-minutes at tt_27C_1v80, of which each tight step costs 50 to 63 s.

The trip_shift row was at first reported as not measured, because signoff took 0.0011 mV for a figure without its unit prefix. The bench lists trip_shift_mv as printed.

Preamplifier gain at the low supply
-----------------------------------

The bias sets its current with a res_high_po from vdd into the diode of the tail mirror, so the current follows vdd − Vgs. At ff_85C_1v89 and 1.71 V it is 161 µA against 189 µA at 1.89 V, 15 % lower, and preamp_ac gave a worst gain of 5.55 at tap 1 against the project row's 6 (commit 3d0d9c7, `signoff sim signoff/crossings.toml preamp_ac --corner ff_85C_1v71`). The gain grows much more slowly than the current, because the pair's transconductance per unit current falls as its overdrive rises. At the crossing, 18 % more current raised the gain by 9 %.

We tried the following sizes on that commit, each one with preamp_ac at ff_85C_1v71 and ss_m20C_1v71. None of these variants was committed.

=====================================  ====================  ==========================
bias resistor and load                 gain, ff_85C_1v71     bandwidth, ss_m20C_1v71
=====================================  ====================  ==========================
L=24, load L=25.95                     5.86                  not run
L=23, load L=25.95                     5.95                  not run
L=22, load L=25.95                     6.04                  742 MHz
L=22, load L=26.6                      6.15                  723 MHz
L=23, load L=27.3                      6.18                  706 MHz
L=27.3, load L=28.5                    6.00                  678 MHz
L=27.3, load L=29.5                    6.16                  655 MHz
=====================================  ====================  ==========================

A longer load alone costs bandwidth one for one, so a gain of 6 at the crossing would leave about 680 MHz at the slow corner before extraction. More current costs power instead. We took the bias resistor at L=22 (about 180 µA a tail at tt_27C_1v80) and the loads at L=26.6, which gives the gain a margin of about 2 % at the crossing and keeps the slow corner's bandwidth above 720 MHz.

The larger current also swings the preamplifier outputs further, so the tap disturbance grows (next note). Commit 4b685ab replaces this mend with a bias from the reference (Bias from the reference top, below).

Tap disturbance with high resistors
-----------------------------------

The ladder bench gave a peak tap disturbance of 0.260 LSB at ff_85C_1v89 with res and cap high against the project row's 0.25 LSB (commit 3d0d9c7, `signoff sim signoff/crossings.toml ladder --corner ff_85C_1v89_rhigh`). The ladder's res_generic_po is at its high corner there, while the fast devices give the most coupling.

Wider segments scale the disturbance with the ladder's resistance as expected. With the first bias and loads, segments of W=62 gave 0.237 LSB. The new bias and loads of the previous note raise it, though. With them the same crossing gave 0.299 LSB with the segments of W=56 and 0.272 LSB with W=62. Each input pair couples vin into its tap partly through its gate-drain capacitance, so a larger swing at the preamplifier outputs injects more charge into the ladder.

Each segment is now res_generic_po W=72 L=2.6 (1.74 Ohm, a ladder of 56 Ohm). With the new bias the crossing gives 0.237 LSB (commit 41a126a). The references then deliver more current, which the power figure includes.

On commit 4b685ab, with the bias from vrefp, segments of W=64 (1.96 Ohm, a ladder of 63 Ohm) give 0.235 LSB at ff_85C_1v89_rhigh. With the same bias, W=56, 62 and 72 gave 0.266, 0.242 and 0.211 LSB there.

Bias from the reference top
---------------------------

The bias of commit 41a126a still drew its current from vdd, so its current at tt_27C_1v80 carried about 10 % more than the gain at ff_85C_1v71 needed. The sine bench gave 23.5 mW at tt_27C_1v80 against 20.7 mW before that commit, which leaves 1.5 mW for gray_to_binary under the 25 mW limit.

The bias resistor and its pd switch now hang from vrefp, the 1.6 V reference top, in place of vdd. The cell has a vref port (pd vref vbn vdd vss), and every instance ties it to vrefp, or in the slice testbenches to a 1.6 V source through 2 Ohm. The switch's body stays on vdd, so it is off in power-down while pd is at vdd. The current then no longer follows vdd (a scratch operating point with the tail at vdd gave 179.4 and 179.6 µA a tail at ff 85 C, 1.71 V and 1.89 V, with RREF L=22). The headroom across the resistor falls from about 1.0 V to 0.8 V, so the resistor is shorter for the same current. A bias from vrefn (1.0 V) was also probed, and the PMOS switch with its source at 1.0 V and its body at vdd passed under 10 µA, so it was dropped.

A tail current that does not follow vdd does not make the gain at ff 85 C equal to that at tt. With RREF L=18 a tail carries 15 % more current at ff_85C_1v89 than at tt_27C_1v80 and the gain is still 11 % lower (6.31 against 7.09). What the new bias removes is the current that the old one added at 1.8 and 1.89 V over what the crossing at 1.71 V needs. We swept the bias resistor and the loads with preamp_ac (worst of taps 1, 16 and 31), all from vrefp and with the ladder segments at W=72:

=====================  =====================  =====================  =========================
RREF L and load L      gain, ff_85C_1v71      gain, ff_85C_1v89      bandwidth, ss_m20C_1v71
=====================  =====================  =====================  =========================
22, 26.6               5.75                   not run                732 MHz
20, 25.95              5.84                   5.89                   750 MHz
20, 26.6               5.95                   6.02                   731 MHz
19, 25.95              5.94                   6.02                   749 MHz
19, 26.6               6.05                   6.16                   731 MHz
19, 27.3               6.17                   6.30                   712 MHz
18.5, 26.6             6.10                   6.23                   730 MHz
18, 26.6               6.15                   6.30                   730 MHz
=====================  =====================  =====================  =========================

On commit 4b685ab (segments of W=64) the last row gives 6.15, 6.31 and 727 MHz. We took RREF L=18 and kept the loads at L=26.6, which gives the crossing the same gain as commit 41a126a (6.15) and the slow corner the same bandwidth. A tail then carries 181 µA at tt_27C_1v80 against 195 µA on commit 41a126a, and 208 µA at ff_85C_1v71 against 203 µA (scratch operating point, tail at vdd). The gain at ff_85C_1v89 with high resistors falls from 7.73 to 7.21, because the resistor that sets the current now tracks the loads, so the tap disturbance falls too and the ladder can be narrower (previous note). On commit 4b685ab the sine bench gives 21.9 mW and an SNDR of 31.2 dB at tt_27C_1v80, against 23.5 mW and 30.5 dB on commit 41a126a.

Word line 31 in every conversion
--------------------------------

The latches' reset state reads as all ones, and line 31, whose upper input is tied low, is the one line that all ones select. Line 31 stays selected until t30 or t31 falls, and clk_late fell before that. At tt_27C_1v80 clk_late fell 0.615 ns after clk, t31 fell at 0.572 ns even at its largest overdrive, and select_n of line 31 rose only at 0.667 ns, so wl31 rose to 0.78 V in every conversion below code 29. The metastable bench saw it as word_line_excursion 0.436 at tt_27C_1v80 (commit 066dc1d). Code 31 is Gray 10000, so a longer pulse would discharge bit line 4 and add 16 LSB to any code from 0 to 15.

Three changes mend it. The conversion figures below come from a deck like timing_window run on uncommitted variants, with vin held for one conversion each at code 0, 4 mV below tap 16 and near tap 16.

- The NAND3 pull-ups on below and here went from W=0.84 to W=2, so select_n rises 53 to 71 ps after t falls (tt_27C_1v80 to ss_m20C_1v71) instead of 95 to 125 ps. The pull-up on above_n stays at W=0.84, because it switches only in reset.
- With clk_late still early, wl31 then peaked at 0.31 V at tt_27C_1v80, and at 0.20 V once clk_late was 90 ps later, although select_n had risen 70 ps before clk_late fell. The word-line driver's PMOS stack had select_n at vdd and clk_late next to the word line. While line 31 was selected, its inner nodes charged to vdd, and when clk_late fell they shared that charge with the word line. The stack now has clk_buf at vdd, then clk_late, and select_n next to the word line, so an unselected line is cut off from the charged nodes. Every unselected line then stayed at 0.01 V at the three corners and at ff_85C_1v89 with 1.71 V.
- The delay line from clk_buf to clk_late has four more inverters (two loaded like the first three, two unloaded), so clk_late falls after a comparator with 4 mV of overdrive has turned its line off. The timing_window bench holds comparator 31 4 mV below its trip point and finds clk_late 53, 95 and 28 ps after select_n of line 31 has risen at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89, and 25 ps at ff_85C_1v71, with wl31 at most 0.007 of vdd (commit 3b4c283).

The delay line does not track the comparators across corners. From clk_buf, the 4 mV decision and its select take 1.44 times as long at ss_m20C_1v71 as at ff_85C_1v89, while the delay line takes 1.62 times as long, so the fast corner at 1.71 V sets the delay and the slow corner has 95 ps to spare. That spare comes out of the late side of the window (next note).

The late side after the mend
----------------------------

At ss_m20C_1v71 clk_late now falls 0.999 ns after clk, 0.21 ns later than before, and the capture edge follows it by 0.58 ns instead of 0.79 ns. A decision just after clk_late must then turn its own line off, turn the line below on and discharge the bit lines that the two codes share before capture.

We took time back inside that path. In a scratch conversion at ss_m20C_1v71 with comparator 16 deciding 0.13 ns after clk_late, the line below took 152 ps from t16 to its select_n falling and another 103 ps to its word line, because the inverter on above (W=0.84) drove the NAND3's above_n input slowly. With that inverter's PMOS at W=2 and the word-line stack at W=6, the same case takes 92 and 84 ps. The inverter's NMOS went to W=1.4 to keep its threshold below mid-supply at ff_85C_1v89 (0.915 V against 0.945 V), and above the NAND3's turn-on level at every corner (0.785 V against 0.747 V at ss_m20C_1v71), so no level of t leaves every line off.

The path from a decision to t is the longest part left. At ss_m20C_1v71 a saturated decision takes 0.17 ns from clk_buf to a latch split of vdd/2 and then 0.19 ns to t, most of it in the detector, which draws its current from the latch node that is still recovering. A larger t buffer (W=6) made it slower, because the detector's node carries its gate, and a larger detector (W=5) gained 7 ps at full overdrive and lost 4 ps at 4 mV, because it loads the latch. Neither was kept.

The heavy lines needed more. The late_decision testbench at ss_m20C_1v71 with a 2.25 ns period read code 0 when t22 fell 64 to 126 ps after clk_late (commit 3b4c283, recorded by make late-decision-margin). A scratch copy of the testbench that saved the line decoder and ROM nodes showed line 21 (five ROM cells) reaching mid-supply 115 ps after its select_n fell, its bit lines 141 ps later and the sense outputs 74 ps after that, so the sense outputs were still low at capture. A sense inverter with a PMOS of W=3 gained 7 ps, and ROM cells of W=3 made the word line rise 20 ps later because they load it. A word-line stack of W=8 gained 33 ps and W=10 gained 50 ps, and W=10 was kept (commit b275f58). The same run then reads within 1 LSB on every line, and the record of commit 5729d47 reads within 1 LSB at 2.5 and 2.25 ns and code 0 at 2.0 ns.

At 500 MS/s the slow corner is at its edge. ramp500 at ss_m20C_1v71 missed 16 codes with 11 reversals on an uncommitted variant with the present clock driver, before the line driver's inverter and stack were sized. With them (CI run of commit 5729d47) it sees every code, so the stretch row holds, but one conversion reads 22 LSB off. Its window from clk_late to capture is 0.33 ns there, shorter than the path after a late decision. The 400 MS/s ramp at the same corner gave 0 missing codes, 0 reversals and 1 LSB.

Metastable bench with the later clk_late
----------------------------------------

With clk_late later, the metastable bench's bisection to a 1 µV bracket left the latch split at clk_late at 261, 544 and 407 mV at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89, against the 200 mV of the locked unresolved row. The bench now allows 13 steps at tight tolerances instead of 6, so the fresh bracket shrinks to tens of nanovolts.

At ss_m20C_1v71 that did not help at first. The bench judged each step by t16 at 30 ps before the capture edge, and a latch that resolves near clk_late there pulls t16 through mid-supply at that instant, because the detector and t buffer take about 0.19 ns. Steps whose latch had decided low were read as high, and the bisection converged where every step decided low. It now takes the decision from the sign of latp − latn at the same instant, when the split is over 1 V. The deepest split at clk_late is then 13.0, 3.8 and 7.3 mV at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89 and 0.83 mV at ff_85C_1v71, with the deepest latch still undecided 1.38 ns after clk at ss_m20C_1v71 (CI run of commit 5729d47).

The drawn row's loads lost their implant in the GDS
---------------------------------------------------

The first GDS of the preamplifier, written by Magic after an interactive DRC check, extracted its loads as res_generic_po, and LVS failed. Switching Magic's DRC style had also switched its GDS output style, which then wrote no RPM layer (86/20) over the resistor bodies. The layout script now writes the GDS and runs no check of its own, since DRC is signoff's.

The drawn row's preamplifier bandwidth
--------------------------------------

The schematic gave each preamp output 5 fF of estimated wire, and the first floorplan put 11.6 and 13.1 fF on outp and outn, with 1.6 fF between them. Its loads sat above the pair and the latch above the loads, so each output ran 43 µm of metal3 past the resistors. preamp_ac at ss_m20C_1v71 then gave 570 MHz at tap 16, against 727 MHz on the schematic and the 600 MHz limit. Three layouts were tried, each measured with `signoff sim` of preamp_ac at ss_m20C_1v71 before the first commit of the drawn row (20e9ee8).

- Loads at the bottom, the pair above them with the tail split into two halves of four fingers on either side, and the latch straight above the pair, which shortened each output line to about 20 µm. The worst tap gave 595 MHz.
- The pair's source and drain strips with metal1 over 40 % of their length instead of all of it, which cut the pair's strip-to-strip coupling to its tail. The worst tap gave 617.5 MHz, and this layout was kept.
- The dummies' strips cut the same way, which changed nothing (the outputs' capacitance to vss comes from their lines, not from the dummies).

The pair keeps the schematic's order A B B A (vin on the outer gates, vtap on the inner ones), so that outn takes the two outer strips and outp the two inner ones, each strip with one gate of its own input beside it. The row bench gives 631 MHz at ss_m20C_1v71 for the worst of the row's four slices.

Preamplifier bandwidth with slow devices when hot
-------------------------------------------------

The project's slow corner is cold. With slow devices at 85 C the res_high_po loads are 5.3 % higher than at −20 C and the pair's transconductance is lower, so the output pole falls. preamp_ac gave 578.5 MHz at tap 16 at ss, 1.71 V, 85 C with res and cap high (ss_85C_1v71), against 617.5 MHz at ss_m20C_1v71 and the specification's 600 MHz (`signoff sim signoff/crossings.toml preamp_ac --corner ss_85C_1v71` on commit c23cd25). The slow, hot crossing had been run only for the ramp, metastable, late_decision and timing_window benches, on the schematic, before the row was drawn. signoff/crossings.toml now holds that crossing with the row preamp_bandwidth_hot.

Each output carried about 37 fF there. Besides the pair's drains and the latch's input, that was 9.5 to 10.3 fF of wiring and the load's own capacitance to substrate, which the kit's model puts at 2.5 fF on the output end of a 1.41 µm bar with cap high. Three attempts were made, each measured with `signoff sim` on the working tree.

- Loads at W=0.69 L=12.5, which keeps 6.4 kOhm at tt_27C_1v80 with a quarter of the bar's area, and each output straight up from its load to its latch pin on one metal3 line, which took about 15 µm of metal3 off outp and 5 µm off outn. The worst tap gave 620.9 MHz at ss_85C_1v71, but the metastable bench put comparator 16's mismatch-free trip point 3.68 mV above its tap at tt_27C_1v80, against 3.23 mV before, so the trip_shift miss grew by 14 %. outn now carried 1.41 fF more wiring than outp, because its strips face the dummies and its join spans the pair. With the offset bench at `--samples 0`, 1.4 fF more on outp in the netlist moved the tap-1 trip point from 3.43 to 2.59 mV, and 1.4 fF more on outn moved it to 4.17 mV. This attempt was left out.
- As the first, with the pair drawn as eight fingers in the order A A B B B B A A on shared drains, which halves the drain junctions, and with drain joins of equal span. The worst tap gave 714.8 MHz at ss_85C_1v71 and 854, 760 and 972 MHz at the three corners, but trip_shift was 3.45, 3.06 and 3.80 mV, 15 % worse at ss_m20C_1v71, and the early margin of the timing window at ff_85C_1v71 fell from 9 to 1 ps. With less capacitance on its outputs the preamp holds them less firmly against the latch's kick at the sampling edge. In the netlist, 6 fF more from each output to ground gave 4 ps of early margin back, and 1.5 fF between the outputs gave nothing. This attempt was left out.
- As the first, with a stub of 16.5 µm of metal3 on outp that gives it the same wiring as outn (9.56 and 9.52 fF). The worst tap gave 608.4 MHz at ss_85C_1v71, trip_shift was 2.76, 2.37 and 3.16 mV at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89, and the early margin at ff_85C_1v71 was 5.1 ps. This layout was kept.

The first CI run of the kept layout (commit b4fc80f) stopped at the model bench at ss_m20C_1v71. Its regeneration block bisects the trip point of the slice at tap 1 to 2.5 µV, and one step, about 1 µV from the trip point, left the latch split by only 3.4 mV at the end of its 1.4 ns transient, under the 10 mV at which the search reads a decision. The search now takes such a step as lying on the trip point once decided steps on both sides have bracketed it, and still fails on an undecided latch before that. A longer transient was tried first and did not help: with clk held low for 2.2 ns, the least split of the search was 3.3 nV at 2.4 ns.

The bandwidth at ss_85C_1v71 and the latch's tolerance of its own kick both depend on the capacitance of the preamp outputs, so the kept layout leaves 1.4 % of bandwidth margin there. The narrower loads have twice the mismatch of the old ones, and the offset bench gave 2.08 to 2.32 mV sigma at tap 31 over the three corners, against 1.75 to 1.89 mV before, with the limit at 3 mV.

The drawn latch was slower than its schematic
---------------------------------------------

The schematic carried no estimate on the latch's own nodes. The first drawn latch put its output inverters at the two outer edges of the slice, so latp and latn ran side by side across 17 µm of metal2 with 10.1 and 10.0 fF each, 2.95 fF of it between them, and clk_b carried 7.5 fF. The timing_window bench at tt_27C_1v80 then found clk_late falling 89.5 ps before the select of a comparator at 4 mV (105 ps at ff_85C_1v89), and wl31 rose to 0.25 and 0.80 of vdd (`signoff sim` on the working tree after commit 20e9ee8).

The latch was redrawn with the detectors beside the cross pairs, so latp and latn cross the slice's axis once each, 7.4 µm long and 1.1 µm apart. They now carry 6.1 fF each with 1.0 fF between them, and clk_b 6.2 fF. That brought the margin to −13.8, −5.0 and −19.8 ps at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89, with wl31 at most 0.021 of vdd. About 3 fF of each latch node is the devices' own strips, and going further needs the cross pairs moved to the centre, with the tail and clock inverter out of the middle.

The rest came from the clock driver. The two unloaded stages of the clk_late delay line now carry gate loads (NMOS W=0.84 and PMOS W=1.68), which move clk_late 47 to 75 ps later. The margin is then 43, 70 and 23 ps at the three corners, with wl31 at most 0.009 of vdd, and the window from clk_late to capture at ss_m20C_1v71 is 0.50 ns instead of 0.58 ns.

Probes into the drawn row
-------------------------

signoff gives a deck's probes the extraction's flat names where the drawn row is instantiated in the deck itself, as in preamp_ac and offset, but not where it sits inside calgray. The metastable bench lost a 19-minute run at tt_27C_1v80 to `no such vector as v(xdut.xarray.xrow4.xslice4.latp)`, so it now probes xslice4_latp and xslice4_latn, the flat names. The linearity script writes its own decks, so it reads signoff's netlist, and where the row comes extracted it leaves out the row's schematic levels and uses the flat names.

Input capacitance of the drawn row
----------------------------------

The model bench reads 2.16 pF at the vin pin with vin at mid-scale, 1.82 pF at the lowest level and 2.79 pF at the highest (AC at 190.6 MHz, tt_27C_1v80, extracted row), against the plan's 1.5 pF and the 1.66 pF of the schematic. The extraction adds the wiring of every pair's gate and of the vin bus. With the 50 Ω source the term costs 0.007 LSB² in the model's budget at tt_27C_1v80, within the plan's 0.008 LSB² for the whole delay term, but the preamplifier's own signal-dependent delay costs 0.022 LSB² against the same 0.008. The model's SNDR still holds the specification's 28 dB and its 29.5 dB stretch at every corner (Error model).

The model's first transitions
-----------------------------

The first model took the offset of a slice from a row whose input sees four slices through 50 Ω, and had no term for the charge that the 31 slices draw from vin at their edge. Against the transistor ramp its transitions sat 0.061 LSB low on average, and 0.148 LSB at worst against a resolution of 0.067 LSB (`signoff sim` of model_match at tt_27C_1v80 outside CI, before the term below was added to what became commit 0d561fa). A slice draws 0.42 to 0.50 fC from vin between its edge and its decision, and 31 of them through 50 Ω lower the pin by about 0.9 mV over that time, so every trip point moves up. The model now carries that input kick-back beside the ladder's. With the same ramp and block figures it gave 0.097 LSB at worst and −0.009 LSB on average, the rest being the ramp's step, and a fresh `signoff sim` of model_match on 0d561fa gave 0.0966 LSB.

A fit of each tap's disturbance to the input's slope, its level and a constant left 0.48 mV rms against a peak of 3.8 mV at tt_27C_1v80, with a structure that followed the product of slope and level. The pairs that couple the input into the ladder steer with the level, so the slope's coefficient is now a quadratic in the level, which leaves 0.18 mV.

The logic's clock in power-down
-------------------------------

gray_to_binary gates its clock with pd through the kit's clock-gating cell, so its registers stop in power-down. A scratch ngspice run of its routed, capacitance-only extraction at ff_85C_1v89 with pd high still drew 6.58 uA with clk running at 400 MHz, against 0.009 uA with clk held low. The cell's own clock pin and its internal clock inverter switch with clk whatever the enable, and the converter has only about 3.4 uA left under the 20 uA power-down row there. The logic is therefore not yet placed in the powerdown and sine benches. It must take a clock that power-down already holds, such as clk_buf, which the clock driver keeps low while pd is high.

The first constraints gave the code outputs a whole half period after the falling edge. The flow missed that by 0.58 ns at ss_100C_1v60, because the clock tree (0.77 ns) and the registers' clock-to-output delay (0.85 ns) together exceed 1.25 ns. The receiver reads code4..code0 at the next falling edge of clk, so the outputs now get a whole period less 0.5 ns for the receiver's wiring and setup.
