Design failures
===============

Each note gives a failure met while building Calgray, its cause and what was done about it. Figures name the bench and corner that gave them.

Latch regeneration nodes joined through a shared tail
-----------------------------------------------------

The first latch used one clock switch under both input devices, as in a usual clocked pair. While clk was low the two input devices and their common source still formed a path from latn to latp, and the latch settled at latn of about 0.9 V and latp of about 0.17 V without reaching full swing (cell testbench at tt_27C_1v80). Each input device now has its own clock switch, so the regeneration nodes are joined only through the cross-coupled pairs.

Undecided latch close to the output inverter threshold
------------------------------------------------------

The plan placed the output inverter threshold 0.25 V above the latch's reset level. A latch that is still balanced while clk is low does not sit at the reset level. With the reset switch open and the input pair off, it sits at the switching level of its own cross-coupled inverters, which is higher. The slice_dc bench found the first latch at 0.771 V (tt_27C_1v80), 0.739 V (ss_m20C_1v71) and 0.784 V (ff_85C_1v89) while undecided, against reset levels of 0.504, 0.367 and 0.610 V and thresholds of 0.903, 0.840 and 0.965 V. The margin against the undecided level was 0.10 to 0.18 V.

Shrinking the PMOS cross pair to W=0.84 only lowered the undecided level to 0.72 V, because the reset and undecided levels track each other over the corners, and it slowed the slow-corner decision by a factor of two. The fix is in the output inverters. The NMOS of the inverter on latn has its source on latp, and its copy on latp has its source on latn. It conducts only when latn is above latp by a threshold voltage, so a balanced latch reads as one at any common-mode level. With latp at the reset level, t now falls at latn of 1.40 V (tt_27C_1v80), 1.23 V (ss_m20C_1v71) and 1.53 V (ff_85C_1v89), which is 0.45 V or more above the undecided level (slice_dc bench).

We added the project row slice_undecided_margin, which holds the threshold 0.25 V above the undecided level as well as above the reset level.

Latch current over its budget
-----------------------------

The first latch drew 162 uA at 400 MS/s (tt_27C_1v80), against the plan's 4.5 mW for 32 latches, which is 78 uA each. Most of it was crowbar current through the shorted cross-coupled pairs while clk is high. Narrower tail switches (0.55 um) and a narrower NMOS cross pair (2 um) brought it to 102 uA (cell testbench, tt_27C_1v80). That is still about 1.4 mW over the latch budget for all 32 slices, and the converter's total power row judges the result.

Preamplifier bandwidth and input capacitance
--------------------------------------------

The pair size is set by the offset budget (L of 0.5 um and W.L of 12 um2 a side), so about 16 fF of drain junction and overlap sits on each output beside the latch input and wire. The load resistor was chosen for a gain of at least 6 at ff_85C_1v89, where the gain is lowest. The -3 dB bandwidth at tap 16 is then 912 MHz at tt_27C_1v80 against the plan's 1.0 GHz target, and 782 MHz at ss_m20C_1v71 against 750 MHz (cell testbench, stand-in latch load). A load of L=18.3 um reached 1.0 GHz but would leave the ff gain near 5.8. We kept the gain. The locked bandwidth limit of 600 MHz applies to the extracted row and still has about 23 % of margin at ss.

The same pair gives 66 fF of input capacitance a slice, 1.66 pF for all 32 slices with vin at tap 16 (tt_27C_1v80), against the plan's 1.5 pF. The delay term of the SNDR budget grows with it and goes into the model.

Gross errors at 500 MS/s at the slow corner
-------------------------------------------

The ramp500 bench at ss_m20C_1v71 saw every code, so the stretch row all_codes_500 holds there. Two samples still read code 0 where the input was at codes 20 and 21 (vin of 1.3912 V and 1.4100 V), which gives 2 reversals and a worst error of 21 LSB. Code 0 is the Gray word 00000, so no bit line had discharged when the TSPC flip-flops sampled. At 500 MS/s the word line has 1.0 ns less t_late to discharge the bit lines, and the ROM path needs less than 0.45 ns for that. Both samples lay about 2.5 mV below a tap, where a comparator decides slowly. The waveforms of these two samples have not been examined yet. The 400 MS/s ramp at the same corner has no such error (worst error 1 LSB). No fix is made, because 500 MS/s is a stretch goal and its only row counts missing codes.

With the wider NAND3 stack of the line driver (see the note on t16 at mid-supply below), ramp500 at ss_m20C_1v71 has no reversal and a worst error of 1 LSB. The two samples now read codes 20 and 22 against ideal codes 20 and 21. Their waveforms were not examined, but the result points to the same slow gate with one input between the rails.

The inverter fault on the metastable bench
------------------------------------------

The planted fault draws the output inverters as plain inverters with a threshold at the latch's reset level, so a balanced latch reads as zero. slice_dc fails with it at every corner (threshold 0.019 V above the reset level at tt_27C_1v80). `make fault-metastable` runs the metastable bench on a patched copy at tt_27C_1v80, and its record is doc/fault_metastable.txt. The metastable rows still hold there, with a worst error of 1 LSB and two adjacent word lines. A comparator that reads zero while undecided and one after it decides turns line 15 on and then line 16, and the Gray bit lines then hold code 15 or 16. A gross error needs t_16 to sit between the rails while the word lines are enabled, so that the three gates that use it disagree. The bisection leaves the latch split at a few millivolts at the falling edge of clk_late, so the latch decides about 0.1 ns later and t_16 crosses the middle only briefly. The late_decision bench holds t_16 at mid-supply, the state that such an error needs, and reads code 16 at every corner with the present line driver. It drives t from sources, so it does not exercise the faulted inverters themselves.

Comparator offset far over its budget
-------------------------------------

The offset bench gave an offset sigma of 10.2 mV for the slice at tap 1 and 9.1 mV for the slice at tap 31 (30 samples, tt_27C_1v80), against the plan's 2.2 mV and the specification's 3 mV. Without mismatch both trip points sit within 0.02 mV of their taps, so the search itself is sound.

The bench also prints the preamp output difference at the trip point, which is the latch's own offset at its input. Its sigma is 68 mV at tap 1 and 60 mV at tap 31, against the 9 mV that the plan allows the latch. The input offset follows it with a correlation of 0.99 and a slope of the preamp gain (6.7), and what is left over, about 1.4 to 1.6 mV sigma, is the preamp's own share and fits its budget.

The cause is the latch's clocking. Its tail switches conduct while clk is high, which is also when the reset switch shorts latp and latn. Both turn off at the same falling edge, so the preamp acts only through the small imbalance it leaves on latp and latn during that edge. The cross-coupled pairs (W.L of 0.3 um2 for the NMOS and 0.54 um2 for the PMOS devices) then regenerate with their full threshold mismatch.

We tried the tail switches on an inverted clock in a scratch copy, so that the input pair conducts while the latch regenerates. At tt_27C_1v80 it was worse. 25 of 30 samples had a trip point outside four LSB of the tap. That change is not proposed. A latch whose input pair drives the regeneration from a reset at a rail would move the reset and undecided levels that the output inverters are built around, so it needs the design review again. The offset rows stay open until then.

Latch resizing
~~~~~~~~~~~~~~

We then resized the latch with its clocking unchanged. To rank sizings quickly we shifted the gate of one device of each pair by 5 mV in one slice without mismatch, bisected the trip point, and weighted each sensitivity by the kit's threshold mismatch for that device, geometry factors included. For the present latch this estimate gives 9.5 mV at tt_27C_1v80, against 10.2 mV from the offset bench.

=========================  ==================  ================  ==================
devices                    mV at vin per mV    sigma a device    share at vin
=========================  ==================  ================  ==================
M1, M2 input pair          0.152               24.3 mV           5.2 mV
M3, M4 tail switches       0.041               39.2 mV           2.3 mV
M6, M7 NMOS cross pair     0.27                11.2 mV           4.3 mV
M8, M9 PMOS cross pair     0.55                8.0 mV            6.2 mV
=========================  ==================  ================  ==================

The input pair and the tail switches come down with area. The PMOS cross pair does not. Its sensitivity stayed between 0.47 and 0.68 over the 32 sizings of the input pair, tail switches and reset switch that held reset at tt_27C_1v80, and rose to 0.83 to 1.3 with a longer PMOS, which lowers the reset level until the input pair leaves saturation. In reset the PMOS pair carries the whole current of the input pair, while the input pair is degenerated by its tail switch and its overdrive is fixed by the preamp output level (1.35 V at tt_27C_1v80). The PMOS mismatch current therefore weighs about three times as much as the signal current for the same voltage. A weaker reset switch raises the reset gain but leaves this term. With a reset gain of 11.7 at tt_27C_1v80 the PMOS sensitivity was still 0.58. Turning the tail switches off 60 ps after the reset switch, with an ideal delayed clock used for diagnosis only, lowered it by about a fifth.

To meet 2.3 mV the latch may add about 1.7 mV at vin, so the PMOS share alone needs about a fifth of its present sigma, which is 25 times the area. A PMOS of 1.85 times the area (W=5 L=0.2) already took 619 ps from the falling edge of clk to t at 4 mV overdrive at ss_m20C_1v71, against 391 ps. The reset switch leaves little room either. A reset switch of W=0.84 lost reset at tt_27C_1v80, and the present latch has a reset gain of 8 at ff with 1.71 V and 85 C.

The best sizing found has an input pair of W=2 L=0.3, tail switches of W=0.8 L=0.3 and a reset switch of W=1.2, with the cross pairs unchanged. It is not adopted because it misses the limit at every corner.

=====================================================  ==============  ==============  ==============
figure                                                 ss_m20C_1v71    tt_27C_1v80     ff_85C_1v89
=====================================================  ==============  ==============  ==============
offset sigma, tap 1, 30 samples (present latch)        9.33 (11.8) mV  6.85 (10.2) mV  8.68 (12.3) mV
offset sigma, tap 31, 30 samples (present latch)       7.40 (9.93) mV  5.85 (9.06) mV  8.85 (12.1) mV
latch input sigma, tap 1, 30 samples                   63.1 mV         45.4 mV         55.1 mV
preamp bandwidth, worst tap                            819 MHz         945 MHz         1077 MHz
inverter threshold above the reset level               0.658 V         0.664 V         0.700 V
inverter threshold above the undecided level           0.400 V         0.522 V         0.604 V
average latch current at 400 MS/s (present latch)      100 (71) uA     124 (104) uA    192 (180) uA
clk to t, 4 mV overdrive (present latch)               388 (391) ps    218 (207) ps    128 (140) ps
clk to t, 24 mV overdrive (present latch)              278 (277) ps    174 (166) ps    108 (113) ps
=====================================================  ==============  ==============  ==============

The currents and delays come from a cell testbench with the slice at tap 1 and 35 fF on t, and the other figures from the offset, preamp_ac and slice_dc benches.
With this latch the ramp bench at tt_27C_1v80 still gave no missing code, no reversal, a worst error of 1 LSB and a latest q change of 0.440 ns.

It would also draw about 20 uA more a latch at tt_27C_1v80, which is 1.2 mW over the converter. With the 72 Ohm ladder the sine bench's power is 24.0 mW, so this latch would take the converter past the 25 mW limit.

Two attempts at the offset were made with the present latch, the inverted tail clock and this resizing. What is left needs more than sizes. Either the preamplifier gives more gain ahead of the latch, or the latch's cross pairs stop carrying the input pair's current during reset.

StrongARM latch
~~~~~~~~~~~~~~~

The third attempt replaces the latch with a StrongARM latch, on the git branch strongarm-latch. Its input pair (W=8 L=0.3, two fingers) integrates onto nodes that PMOS switches precharge to vdd while clk is high, so the input pair, not the cross pairs, sets the latch offset. latp and latn rest at vdd. The output inverters are mirrored. A detector PMOS has its gate on latp and its source on latn, so t falls only once latp has fallen a threshold below latn, and an undecided latch still reads as a one.

On the schematic the offset sigma (30 samples) is 1.37 mV at tap 1 and 1.86 mV at tap 31 at tt_27C_1v80, and 1.35 to 1.93 mV at the other two corners, under the 2.3 mV ceiling. The latch draws 52 uA at tt_27C_1v80 in place of 104 uA, and the sine bench's power falls to 20.3 mW. At tt_27C_1v80 the ramp, metastable, sine and powerdown rows hold, and slice_dc, preamp_ac and the ladder row hold at the three corners.

It is not merged, for three reasons.

- When clk falls each input device pulls about 15 fC from its preamp output, and the taps move by up to 0.73 LSB (ff_85C_1v89) against about 0.015 LSB now. The kick-back settles to 0.004 LSB before the next edge, within its budget, but the comparator's own offset without mismatch rises from 0.02 to 0.6 mV.
- The metastable bench lost its bracket when it switched to tight tolerances, so every later step decided high and the run took 19.7 CPU-minutes at tt_27C_1v80, against the bench's limit of 20 minutes. The bench needs a fresh bracket at that switch first.
- The ramp, metastable, late_decision and powerdown benches were not run at ss_m20C_1v71 and ff_85C_1v89, the planted inverter fault had to move to slice_undecided_margin, and the new latch has had no design review.

The offset rows stay in signoff/pending until this latch lands.

Tap disturbance from the input
------------------------------

The ladder bench runs the converter with the full-scale sine of the sine bench (61/128 of 400 MS/s through 50 Ohm) and takes every tap's deviation from its ideal value at each falling edge of clk_buf. The peak is 0.553 LSB at tap 15 (tt_27C_1v80), against the project row's 0.25 LSB. It falls where vin crosses mid-scale, at the steepest slope of the sine (0.35 V/ns), and the taps move in the direction of vin. With vin held at mid-scale the same figure is 0.014 LSB, so nearly all of it is dynamic.

Across the ladder the deviation follows k (32 - k) to within a few percent, which is the shape of an equal current injected at every tap. Every input pair couples vin into its tap, not only the pairs close to balance. The middle tap sees 128 segments' worth of resistance for such a current (806 Ohm with 6.3 Ohm segments), so the peak needs about 13 uA a tap, or about 37 fF of effective coupling a slice. The disturbance scales with the ladder resistance, so the plan's range of 0.15 to 0.3 kOhm cannot meet the row. A ladder of 0.15 kOhm would give about 0.41 LSB.

Clock kick-back is small by comparison. After a sampling edge with vin held, the tap of the peak moves by at most 0.015 LSB and is within 0.002 LSB of its operating point just before the next edge, against a budget of 0.1 LSB.

Less coupling from the input pairs was not tried, because the pairs' area is set by the offset budget. We lowered the ladder instead. Each segment is now res_generic_po W=56 L=2.6 (2.24 Ohm), and the ladder is 72 Ohm. The ladder bench then gives 0.210, 0.225 and 0.207 LSB at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89, and the row is met. The references now deliver 7.9 mA, and the sine bench's power rose from 21.0 to 24.0 mW at tt_27C_1v80. That leaves 1.0 mW under the 25 mW limit for gray_to_binary (0.7 mW in the budget), and none for a latch that draws more.
Power-down current while vbn discharges
---------------------------------------

The first powerdown testbench raised pd after two conversions and averaged the supply current from 8.5 to 18.5 ns later. It read 78 µA at tt_27C_1v80 against the 20 µA limit. vbn discharges through the bias's W=1 pull-down against the gate capacitance of the 32 preamplifier tails, and it was still at 0.35 V 10 ns after pd rose, so the preamplifiers still drew current. Between 43 and 53 ns after pd rose the current was 20.5 µA. At the operating point with pd high, which is the settled state, it is 17.5 µA, of which 17.4 µA is the clock driver's input buffer switching at 400 MHz. The testbench now starts from that operating point. No row judges the 30 ns that the converter takes to reach its power-down current, and the margin of 2.5 µA depends on the input buffer, which pd does not gate.

Gross error with t16 at mid-supply at the slow corner
-----------------------------------------------------

The late_decision testbench holds t16 at mid-supply for a whole cycle, with t1..t15 high and t17..t31 low. At ss_m20C_1v71 it read code 0 (Gray 00000), which is 16 LSB from code 16. At tt_27C_1v80 and ff_85C_1v89 the same case reads 16, and at every corner each swept falling edge of t16 reads 15 or 16.

The waveforms at ss_m20C_1v71 show the cause. With t16 at 0.855 V the NAND3 of line 16 has one transistor of its NMOS stack barely on, so select_n of line 16 was still at 1.03 V 0.2 ns after clk_late fell. Its word-line driver then conducted only weakly, and wl16 reached 0.26 V just before clk_buf rose. The inverter of line 15 put not(t16) at 0.52 V, which kept line 15 off (wl15 at most 0.05 V). Bit lines 3 and 4 never fell below 1.706 V, so every sense output stayed low. At DC the same gate does pull select_n to 0.04 V, so the failure is the speed of the gate, not its threshold. A DC sweep of lines 15 and 16 shows that both word lines are on for t16 between 0.78 and 0.84 V and that one of them is always on.

We sized the line driver so that a t between the rails reads as a one in both gates that use it, and both gates then drive hard. The NAND3 stack went from W=1 to W=3, which puts the here threshold (word line at half supply, DC) at 0.72 V at ss_m20C_1v71, 0.74 V at tt_27C_1v80 and 0.75 V at ff_85C_1v89. The inverter on above went from an NMOS of W=0.42 to W=0.84, so line k−1 turns off once t_k is above 0.79 V, 0.84 V and 0.89 V at the same corners. Both thresholds lie below mid-supply, and the inverter's lies above the NAND3's, so both lines are on between them and no level of t_k leaves both off. With t16 at mid-supply, select_n of line 16 is at 0.18 V 0.2 ns after clk_late falls and wl16 crosses half supply 0.14 ns after clk_late (ss_m20C_1v71). The late_decision row is now met at the three corners, and also at ss at 85 C.

Note that a falling here input now turns its own line off later, at about 0.72 V, so the lower line takes over while both are on. This costs at most 1 LSB. select_n rises 0.23 ns after here crosses half supply at ss_m20C_1v71, against 0.15 ns before. The stack also adds 4.4 um of gate width to each t line, which raises the decoder's share of the t load from 5.8 fF to 11.5 fF (tt_27C_1v80). A t line then carries about 30 fF, above the 25 fF that the t buffer of the output inverters was sized for.

A first attempt with a W=2 stack and a W=0.42 PMOS on here also met the mid-supply case, but select_n then rose 0.37 ns after here crossed half supply at ss_m20C_1v71, so it was dropped.

Linearity search at the fast corner
-----------------------------------

In the run of commit 408c146 the linearity bench gave DNL and missing codes for samples 1 and 2 at tt_27C_1v80 only. The other seven runs stopped after eight staircases with comparators still unresolved, one at tt_27C_1v80 sample 3, two or three at ss_m20C_1v71 and 13 to 17 at ff_85C_1v89. The search steers on the latch split 40 ps after clk_buf falls. At ff_85C_1v89 the latch regenerates so fast that this split moves by about 2 V per mV of overdrive near the trip point and saturates within 1 mV, so nearly every point carries only its sign and the search falls back on bisection, which needs more than eight staircases from the 10 mV offsets of the present latch.

The fix being tried, on the git branch linearity-read-times, reads the split at 0, 10, 20 and 40 ps after the edge and steps on the latest read that is still short of saturation. It has short tests but has not yet been run through a whole staircase at ff_85C_1v89. At ff_85C_1v89 even the read at the edge moves by about 50 mV per mV, five times the slope it assumes before two points give one, so its first steps overshoot. The DNL rows are missed at tt_27C_1v80 in any case, because of the comparator offset.
