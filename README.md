# Calgray

Calgray is a 5-bit, 400 MS/s flash ADC on SKY130 for the receive path of a network-link chip. Thirty-one comparator slices compare a single-ended input of 1.0 to 1.6 V with the taps of a res_generic_po ladder. Each slice is an NMOS-pair preamplifier with res_high_po loads, a clocked regenerative latch of the StrongARM kind whose reset switches precharge both outputs to vdd, and two mirrored output inverters that read an undecided latch as a one. Three-input NAND gates then select exactly one word line of a precharged Gray ROM, and TSPC flip-flops register the five Gray bits. A comparator that decides late or never costs at most 1 LSB, never a gross code error.

```
vrefp ── ladder (32 res_generic_po segments of 1.96 Ohm) ── vrefn
vin ──── 32 slices: preamp, latch, output inverters ── t1..t31
t1..t31 ── line decoder (NAND3 + word-line driver) ── wl0..wl31   <── clk_buf, clk_late
wl0..wl31 ── precharged Gray ROM ── g4..g0 ── 5 TSPC ── q4..q0    <── clk_buf
clk ── clock driver ── clk_buf, clk_late        pd ── bias, clock driver
```

The converter samples on the falling edge of clk. The latch resets while clk is high and regenerates while it is low (a local inverter in each latch gives the clock that its tail and reset switches need). Gray code q4..q0 changes shortly after the next rising edge of clk.

## The undecided comparator

The latch is a StrongARM latch. While clk is high, PMOS switches hold latp, latn and the input pair's drains at vdd and the tail is off. When clk falls, the input pair discharges both sides and the cross-coupled inverters regenerate from the imbalance it builds, so the input pair, not the cross pairs, sets the latch's offset. A latch that has not decided sits with latp close to latn, anywhere between the rails.

The detector of t is a PMOS with its gate on latp and its source on latn. It conducts only once latp has fallen a threshold below latn, which happens only after the latch has decided that vin is below the tap. A balanced latch therefore reads as a one at any common-mode level, and so does a latch in reset. A mirror copy with its gate on latn and its source on latp loads the other node equally, and each detector drives one buffer, so t carries the decoder's load alone. The line decoder forms not(t_k) with its own inverter, so every gate that uses comparator k sees the same value.

The slice_dc testbench holds latp and latn equal at every level from vdd to 0 V and reads t and the detectors' current. It then holds latn at each level from vdd down to 0.05 V and sweeps latp up to it, and reads the split at which t falls through half vdd. In the CI run of commit 6f0120d at tt_27C_1v80, t stays at vdd for every balanced level, each detector draws at most 0.0005 µA, and t falls only once latn is at least 0.52 V above latp (0.84 V with latn at vdd).

The late_decision testbench drives the line decoder, ROM and output register with a thermometer code on t1..t31 from sources, and moves the falling edge of the top t one step a cycle, from 30 ps before the falling edge of clk_late to 220 ps after the capture edge in 24 equal steps (50 ps at tt_27C_1v80). It does this for codes 16, 22 and 11 in turn. Lines 15 and 16 carry one and two ROM cells, lines 21 and 22 carry five and four, and lines 10 and 11 carry four and three, so the heaviest lines are covered as well as the middle one. Each line also gets a conversion with its t held high and one with its t held at mid-supply for the whole cycle. At tt_27C_1v80 the code is 15 when t16 falls 27 ps before clk_late, and 16 from 23 ps after it on, once bit line 4 has discharged. Code 15 has fewer ROM cells than code 16, but codes 21 and 10 have every cell of codes 22 and 11 and one more, so a late fall of t22 or t11 still reads 21 or 10 as long as the lower line has time to discharge that extra bit line before the capture edge. It does for t22 and t11 falling up to 474 ps after clk_late at tt_27C_1v80 (428 ps before the capture edge) and up to 244 ps at ss_m20C_1v71 (544 ps before it), and on both lines the next step of 50 or 45 ps reads 22 or 11 (commit 8886a0e). With the top t held at mid-supply the code is right on every line, and every q sits at a rail when it is read. The testbench prints the worst error and the q margin of each line (max_error_t16_lsb, q_margin_t16_v and so on), and max_error_lsb is the worst of the three lines.

`make late-decision-margin` runs the same testbench at ss_m20C_1v71 with the clock period at 2.5, 2.25 and 2.0 ns and records every run in doc/late_decision_margin.txt, with its exit status. A miss at a shorter period is recorded and does not stop the target. On commit 085f878 every line read within 1 LSB at all three periods, with every q at least 0.85 V from mid-supply when read. The lower line's extra bit line then needs about 530 ps from the fall of t22 or t11 to the capture edge at every period, so at 2.0 ns, where capture comes 538 ps after clk_late falls, t22 and t11 read 21 and 10 only up to 7 ps after clk_late. The steps are 45, 40 and 34 ps long, so a fall between two steps that leaves a q between the rails at capture is not excluded.

A t between the rails reads as a one in both gates that use it. The NAND3 of line k turns its word line on once t_k is above about 0.75 V, and the inverter on above turns line k−1 off once t_k is above about 0.79 V (DC, ss_m20C_1v71). Both levels lie below mid-supply at every corner (0.83 and 0.92 V at ff_85C_1v89), and between them both lines are on, so no level of t_k leaves every line off. The NAND3 stack is W=3 so that it pulls select_n down in time with its here input at mid-supply at ss_m20C_1v71 (Design failures, gross error with t16 at mid-supply).

## Timing window

The word lines may rise only while clk_buf and clk_late are both low. Two bounds set the window.

- **Early side.** The latches' reset state reads as all ones, which selects line 31, and a comparator that decides low turns its own line off only after its t has fallen and its NAND3 has raised select_n. clk_late must therefore fall after the select of a comparator with 4 mV of overdrive has risen. Until then a stale selection, line 31 above all, could discharge bit lines (Gray 10000 adds 16 LSB to codes 0 to 15).
- **Late side.** A comparator that decides just after clk_late turns its line off and the line below on, and the line below must discharge the bit lines that the two codes share before clk_buf rises and the TSPC flip-flops capture.

The word-line driver's PMOS stack has clk_buf at vdd, clk_late in the middle and select_n next to the word line, so an unselected line never shares charge with the stack's inner nodes when clk_late falls.

The timing_window testbench converts code 0, then an input 4 mV below tap 16, then one 4 mV below tap 31, and times each edge from the falling edge of clk (commit 3b4c283):

| time after clk falls | tt_27C_1v80 | ss_m20C_1v71 | ff_85C_1v89 | ff_85C_1v71 |
|---|---|---|---|---|
| clk_buf falls | 0.307 ns | 0.380 ns | 0.263 ns | 0.297 ns |
| t31 falls, code 0 | 0.584 ns | 0.733 ns | 0.495 ns | 0.568 ns |
| select_n of line 31 rises, code 0 | 0.637 ns | 0.804 ns | 0.536 ns | 0.615 ns |
| t16 falls, 4 mV | 0.658 ns | 0.806 ns | 0.567 ns | 0.649 ns |
| t31 falls, 4 mV | 0.645 ns | 0.801 ns | 0.553 ns | 0.633 ns |
| select_n of line 31 rises, 4 mV | 0.721 ns | 0.904 ns | 0.615 ns | 0.703 ns |
| clk_late falls | 0.774 ns | 0.999 ns | 0.643 ns | 0.728 ns |
| capture (clk_buf rises) | 1.522 ns | 1.580 ns | 1.484 ns | 1.514 ns |
| early margin, clk_late after the 4 mV select | 53 ps | 95 ps | 28 ps | 25 ps |
| window, clk_late to capture | 0.749 ns | 0.582 ns | 0.841 ns | 0.786 ns |

wl31 stays below 0.007 of vdd after clk_late in the 4 mV conversion at every corner, and the rows select_before_late (early margin at least 0) and word_line_4mv (at most 0.1 of vdd) hold the early side. clk_late comes from a chain of inverters after clk_buf, which slows more than the comparators do at the slow corner, so the fast corner at 1.71 V sets its length and ss_m20C_1v71 has 95 ps of early margin that the late side would rather have. The late side after a decision at clk_late needs about 0.5 ns at ss_m20C_1v71 (the late_decision records below), so the window holds at 400 MS/s and not at 500 MS/s there.

## Power-down

With pd high, the bias grounds vbn, clk_buf is held low and clk_late high. An NMOS on the third stage of each TSPC flip-flop then pulls that stage low, so q4..q0 are held high (Gray 11111, code 21). clk keeps running into the clock driver, whose first gate is a NAND2 of clk and the inverse of pd, so a running clk draws no switching current in power-down. Every latch then rests decided with its tail on and no static current. The ladder stays across the reference pins and draws 9.0 mA from them at tt_27C_1v80 (powerdown bench, commit 4b685ab). The bias takes its current from vrefp through a PMOS switch whose gate is pd, so in power-down that switch is off and the bias draws only leakage from the references.

- When pd rises, vbn discharges through the bias's pull-down in about 30 ns, and the supply current reaches its floor only after that. With the first latch and an ungated clock driver, a variant of the powerdown testbench that raised pd after two conversions still drew 20.5 µA from 43 to 53 ns after pd rose.
- When pd falls, vbn recovers through the bias resistor from vrefp. Until then the preamplifiers have too little gain, and the codes are wrong, up to code 31 for an input at code 16. The powerdown testbench finds every code right from the 10th conversion after pd falls at tt_27C_1v80, and from the 12th and 8th at ss_m20C_1v71 and ff_85C_1v89 (CI run of commit 6f0120d). On commit 4b685ab the same bench finds every code right from the 9th, 10th and 8th conversion at tt_27C_1v80, ss_m20C_1v71 and ff_85C_1v89.

Outputs are not valid during power-down or for 40 cycles after it.

## Trip points and DNL

The linearity testbench finds the 31 trip points of the loaded ladder and array together, under fixed-seed mismatch. It simulates the ladder, the 32 slices, the bias and the clock driver, with capacitors in place of the line decoder's load on each t line and of the decoder's and registers' load on clk_buf and clk_late (benches/linearity_array.spice), which saves about a third of the converter's devices. Each staircase gives every comparator that is still being searched one clock cycle near its own tap, in ascending order.

The search steers on the time after the latch's own clock (clk_b) rises at which |latp − latn| first reaches vdd/2. That time grows by the regeneration time constant for each factor of e less overdrive, so 1 mV · exp((t_1mV − t)/τ), signed by the decision, reads as overdrive. The decision is the sign of latp − latn 0.6 ns after clk_buf falls, and the decisions bracket the trip point. Steps stay inside the bracket (regula falsi of the Illinois kind), and the search bisects when three steps have not halved the bracket. A comparator is done once its bracket is below 0.01 LSB, and the search fails after eight staircases. The starting τ and t_1mV of each corner were fitted from earlier runs of the same mismatch samples, and each run learns its own τ from its points. DNL and missing codes then come from calgray's own DNL function.

`make linearity-check` compares the staircase with a plain bisection of comparators 1 and 16 on a DC input, in the same mismatch sample, at the three corners, and writes doc/linearity_check.txt. On mismatch samples 1 and 2 the two agreed within 0.006 LSB at every corner (commit a99eac2, not re-run since the bias and ladder change of commit 41a126a), against the 0.01 LSB that the search is held to. An earlier record, made before the clock driver's input stage was gated by pd (commit b97a6f5), agreed within 0.005 LSB, but the same samples gave DNL up to 0.12 LSB apart on the two circuits (tt_27C_1v80 sample 1: +0.41 / −0.36 LSB on commit 10217e1, +0.29 / −0.25 LSB in the CI run of 6f0120d, which `signoff sim` on that commit repeats exactly). The cause of that shift has not been found.

## Results

Commit 41a126a raised the bias current, lengthened the preamplifier loads and widened the ladder's segments, to mend two rows that missed at the crossings (Crossings). Commit 4b685ab then took the bias resistor from vrefp, so the tail current no longer follows vdd, and narrowed the ladder's segments again (Design failures, bias from the reference top). The figures whose run column names either commit come from `signoff sim signoff/calgray.toml BENCH --corner CORNER` on it. The other figures come from one run of `.ci/run` on a fresh clone of commit 6f0120d, which ran `signoff run signoff/calgray.toml` over the three corners. Those benches have not been re-run on the new circuit yet. All are on the schematic netlists with estimated wire loads. The comparator row is not drawn yet, so no figure is from an extracted layout. Mismatch figures use the fixed seeds 1 to 30 (offset) and 1 to 3 (linearity).

| figure | limit | tt_27C_1v80 | ss_m20C_1v71 | ff_85C_1v89 | bench | run |
|---|---|---|---|---|---|---|
| missing codes, 400 MS/s ramp | 0 | 0 | 0 | 0 | ramp | 6f0120d |
| output steps that go down | 0 | 0 | 0 | 0 | ramp | 6f0120d |
| worst error | ≤ 1 LSB | 1 LSB | 1 LSB | 1 LSB | ramp | 6f0120d |
| latest q change after clk rises | ≤ 0.7 ns | 0.446 ns | 0.554 ns | 0.373 ns | ramp | 6f0120d |
| earliest q change after clk rises | | 0.394 ns | 0.495 ns | 0.332 ns | ramp | 6f0120d |
| missing codes, 500 MS/s ramp (stretch) | 0 | 0 | 0 | 0 | ramp500 | 6f0120d |
| worst error, 500 MS/s ramp (printed, not judged) | | 1 LSB | 28 LSB | 1 LSB | ramp500 | 6f0120d |
| worst error, near-Nyquist sine | ≤ 1 LSB | 1 LSB | | | sine | 4b685ab |
| total power, supply and references | ≤ 25 mW | 21.9 mW | | | sine | 4b685ab |
| SNDR of the 128-sample sine (printed, not judged) | | 31.2 dB | | | sine | 4b685ab |
| worst error, input bisected to within 1 µV of tap 16 | ≤ 1 LSB | 0 LSB | 0 LSB | 1 LSB | metastable | 6f0120d |
| smallest latch split at the falling edge of clk_late | ≤ 200 mV | 0.52 mV | 26.8 mV | 0.39 mV | metastable | 6f0120d |
| word lines rising after clk_late falls, worst step | ≤ 2, adjacent | 2, adjacent | 2, adjacent | 2, adjacent | metastable | 6f0120d |
| word lines selected, fewest in a step | ≥ 1 | 1 | 1 | 1 | metastable | 6f0120d |
| mismatch-free trip point of comparator 16, from its tap | ≤ 1.875 mV | 0.045 mV | 0.051 mV | 0.009 mV | metastable | 6f0120d |
| latest latch decision reached, after clk falls | | 0.867 ns | 1.037 ns | 0.692 ns | metastable | 6f0120d |
| lowest t over vdd, balanced latch from vdd to 0 V | ≥ 0.9 | 1.00 | 1.00 | 1.00 | slice_dc | 6f0120d |
| largest detector current over that sweep | ≤ 10 µA | 0.0005 µA | 0.000002 µA | 0.11 µA | slice_dc | 6f0120d |
| smallest split of latn over latp that pulls t down | ≥ 0.25 V | 0.517 V | 0.591 V | 0.459 V | slice_dc | 6f0120d |
| preamp gain at 1 MHz, worst of taps 1, 16 and 31 | ≥ 6 | 7.09 (tap 1) | 7.79 (tap 1) | 6.31 (tap 1) | preamp_ac | 4b685ab |
| preamp bandwidth loaded by its latch, worst tap | ≥ 600 MHz | 845 MHz (tap 16) | 727 MHz (tap 16) | 997 MHz (tap 16) | preamp_ac | 4b685ab |
| lone load resistor noise over sqrt(4kTR) | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | preamp_ac | 4b685ab |
| preamp input noise at tap 1, 1 MHz to 20 GHz (estimate from .noise) | | 283 µV | 236 µV | 345 µV | preamp_ac | 4b685ab |
| offset sigma, slice at tap 1, 30 samples | ≤ 3 mV | 1.68 mV | 1.60 mV | 1.79 mV | offset | 4b685ab |
| offset sigma, slice at tap 31, 30 samples | ≤ 3 mV | 1.99 mV | 1.95 mV | 2.07 mV | offset | 4b685ab |
| DNL, worst of mismatch samples 1 to 3 | ±0.8 LSB | +0.31 / −0.39 LSB | +0.30 / −0.39 LSB | +0.33 / −0.40 LSB | linearity | 41a126a |
| missing codes from the trip points, samples 1 to 3 | 0 | 0 | 0 | 0 | linearity | 41a126a |
| staircases, samples 1 to 3 | at most 8 | 6, 6, 5 | 6, 7, 8 | 6, 7, 6 | linearity | 41a126a |
| peak tap disturbance, near-Nyquist sine | ≤ 0.25 LSB | 0.192 LSB | 0.204 LSB | 0.183 LSB | ladder | 4b685ab |
| kick-back left at the next sampling edge, worst tap, vin held | ≤ 0.1 LSB | 0.0010 LSB | 0.0020 LSB | 0.0053 LSB | ladder | 4b685ab |
| worst error, t16 swept or held at mid-supply | ≤ 1 LSB | 1 LSB | 1 LSB | 1 LSB | late_decision | 6f0120d |
| supply current in power-down | ≤ 20 µA | 0.26 µA | 0.42 µA | 16.0 µA | powerdown | 4b685ab |
| reference current in power-down (printed, not judged) | | 9.0 mA | 8.2 mA | 9.7 mA | powerdown | 4b685ab |
| conversions after pd falls until every later code is right | ≤ 40 | 9 | 10 | 8 | powerdown | 4b685ab |

Without mismatch, the offset bench puts the trip points of the slices at taps 1 and 31 at 0.63 and 0.54 mV above their taps at tt_27C_1v80, 0.49 and 0.43 mV at ss_m20C_1v71, and 0.78 and 0.68 mV at ff_85C_1v89 (`signoff sim ... offset --samples 0` on commit a6e0008, not re-run on the present circuit). This systematic shift comes from the latches' kick-back and is about a third of the offset sigma.

The sine bench's 21.9 mW is calgray's power alone, which leaves 3.1 mW under the 25 mW limit for gray_to_binary (0.7 mW in the plan's budget). It was 20.7 mW before commit 41a126a, 23.5 mW on it, and commit 4b685ab took 1.6 mW of that back with a bias that does not follow vdd and a ladder of 63 Ohm. The logic is not built yet, and its power will be added to the figure once it is.

On commit 41a126a the linearity search at ss_m20C_1v71 needed all eight staircases for mismatch sample 3 (5, 5 and 7 before). Its starting regeneration figures were fitted on an earlier circuit, whose preamplifier gain at that corner was 6.8 against 7.8 now, and they have not been fitted again. On commit 4b685ab the same corner took 7, 7 and 6 staircases and gave DNL within +0.29 and −0.39 LSB with no missing code (7.3 CPU-minutes for the three samples). The linearity rows at tt_27C_1v80 and ff_85C_1v89 have not been re-run on that commit.

At 500 MS/s and ss_m20C_1v71, 8 conversions read code 0, although every code is seen and the stretch row holds. A comparator that decides after clk_late there leaves the shared bit line still switching at the TSPC edge (Design failures, gross errors at 500 MS/s). The 400 MS/s ramp has no such error at any corner.

The metastable bench also prints two figures that no row judges yet. max_error_all_lsb is the worst code error over every step of the bisection, not only those within 1 µV of the trip point. word_line_excursion is the highest level, as a fraction of vdd, that any word line other than wl15 and wl16 reaches between the falling edge of clk_late and the capture edge, over every step, and the bench names the line and step that reach it. At tt_27C_1v80 on commit 066dc1d they are 0 LSB and 0.436, from wl31 in step 1, which is the reset state's all-ones code selecting line 31 until t30 and t31 fall.

The ramp and metastable benches were also run at the two crossings of the corners, ss_m20C_1v71 at 85 °C and ff_85C_1v89 at −20 °C, and every row held (Crossings).

The short benches were also run at ff_85C_1v71, at ff_85C_1v89 with res and cap high, and at ss_m20C_1v71 with res and cap low. On commit 3d0d9c7 the preamp gain missed at the first (5.55) and the tap disturbance at the second (0.260 LSB). Commit 41a126a mends both, and signoff/crossings.toml holds the two rows at those crossings. `make test` runs it after calgray.toml, and on commit dd49e24, whose circuit is that of 41a126a, it gave SIGNOFF PASS with a gain of 6.15 and a disturbance of 0.237 LSB (Crossings).

Every limit that is not met yet, and every part that is not built yet, is listed in signoff/pending with its reason.

## CPU time of the benches

The CI run of commit 6f0120d on a machine of the chip kind with 8 cores took 18.4 min of wall time, and its runs added up to about 133 minutes. Each run is one ngspice thread, so its time from first to last file below is close to its CPU time on that machine. Another machine of the same kind took 1.9 times as long for the ramp (14.7 against 7.8 CPU-minutes, with Sparse). Every time-out in signoff/calgray.toml is at least six times the figure below, so it stays three times the CPU time on the slower machine. Transient decks use KLU, which gave the same figures as Sparse on the ramp (0 missing codes, 0 reversals, 1 LSB, q delays 0.392 and 0.442 ns) in 331 s against 515 s at tt_27C_1v80 (commit 70afa63, the first latch), and on the offset bench. The metastable bench made the same decisions with both solvers, with deepest splits 0.001 mV apart. preamp_ac runs .noise and stays on Sparse.

| bench | simulated | tt_27C_1v80 | ss_m20C_1v71 | ff_85C_1v89 | time-out |
|---|---|---|---|---|---|
| ramp | 351 ns | 7.0 min | 6.8 min | 7.0 min | 50 min | 6f0120d |
| ramp500 | 281 ns | 6.6 min | 6.2 min | 6.3 min | 45 min | 6f0120d |
| sine | 331 ns | 6.8 min | | | 45 min |
| metastable | 23 steps of 3.4 ns, 6 of them at tight tolerances | 9.1 min | 8.8 min | 8.3 min | 60 min | 6f0120d |
| linearity, a run | 5 to 7 staircases on the array | 3.5 to 3.6 min | 3.4 to 3.9 min | 3.5 to 3.8 min | 30 min |
| offset, a sample | 14 steps of 1.25 ns | 6 s | 6 s | 6 s | 2 min |
| ladder | 93.5 ns | 1.9 min | 1.7 min | 1.8 min | 15 min |
| late_decision | 26 conversions on each of three lines, 202 ns | 4.4 min | 4.3 min | | 30 min |
| powerdown | 73 ns | 1.0 min | 0.9 min | 0.9 min | 10 min |
| slice_dc | DC sweeps | 0.8 min | 0.4 min | 0.8 min | 5 min |
| preamp_ac | op, ac and .noise at three taps | 6 s | 6 s | 6 s | 2 min |

The late_decision times are the CPU time of its ngspice process under `signoff sim` on commit 8886a0e, on a machine of the same kind, and it has not been timed at ff_85C_1v89 since it took three lines.

The planted fault reruns slice_dc at the three corners, which took about a minute. signoff/crossings.toml runs preamp_ac and ladder at one crossing each, 1.3 CPU-minutes on commit dd49e24, and keeps the time-outs of calgray.toml. The whole run is within the plan's table, which allows about 245 CPU-minutes on the schematic. On the slower machine it would take about 250 CPU-minutes and, at the parallel gain of 7 seen here, about 35 minutes on 8 cores.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. It also needs xschem, ngspice and the sky130A PDK under $PDK_ROOT, and Python 3 with numpy, scipy and matplotlib, which the Makefile installs in build/venv.

## Set-up

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `make demo` | netlists the schematics, converts a ramp and a sine at tt_27C_1v80, and writes the codes and a PNG plot to doc/codes.png |
| `make test` | netlists the schematics, runs the pytest tests, then `signoff run` on each configuration in signoff/ |
| `make fault-metastable` | runs the metastable bench at tt_27C_1v80 on a copy with the output inverter fault applied, and records its output in doc/fault_metastable.txt |
| `make linearity-check` | searches two mismatch samples at each of the three corners by staircase, bisects comparators 1 and 16 in each, and records every run in doc/linearity_check.txt |
| `make late-decision-margin` | runs the late_decision testbench at ss_m20C_1v71 with clock periods of 2.5, 2.25 and 2.0 ns, and records every run in doc/late_decision_margin.txt |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | hand-written SPICE levels (slice, comparator_row, line_decoder, gray_rom, calgray) |
| benches/ | ngspice decks and their post scripts |
| calgray/ | Python measurement code |
| signoff/ | configuration, the copied limits, pending |
| tests/ | pytest tests, their inputs, and planted faults |
| doc/ | design review, design failures, crossings, plots and records of the make targets |
