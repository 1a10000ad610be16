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

The slice_dc testbench holds latp and latn equal at every level from vdd to 0 V and reads t and the detectors' current. It then holds latn at each level from vdd down to 0.05 V and sweeps latp up to it, and reads the split at which t falls through half vdd. In the CI run of commit 5729d47 at tt_27C_1v80, t stays at vdd for every balanced level, each detector draws at most 0.0005 µA, and t falls only once latn is at least 0.52 V above latp (0.84 V with latn at vdd).

The late_decision testbench drives the line decoder, ROM and output register with a thermometer code on t1..t31 from sources, and moves the falling edge of the top t one step a cycle, from 30 ps before the falling edge of clk_late to 220 ps after the capture edge in 24 equal steps (about 43 ps at tt_27C_1v80). It does this for codes 16, 22 and 11 in turn. Lines 15 and 16 carry one and two ROM cells, lines 21 and 22 carry five and four, and lines 10 and 11 carry four and three, so the heaviest lines are covered as well as the middle one. Each line also gets a conversion with its t held high and one with its t held at mid-supply for the whole cycle. In the CI run of commit 5729d47 every line reads within 1 LSB at the three corners, with every q at least 0.85 V from mid-supply when it is read. The testbench prints the worst error and the q margin of each line (max_error_t16_lsb, q_margin_t16_v and so on), and max_error_lsb is the worst of the three lines.

A t between the rails reads as a one in both gates that use it. The NAND3 of line k turns its word line on once t_k is above about 0.75 V, and the inverter on above turns line k−1 off once t_k is above about 0.79 V (DC, ss_m20C_1v71). Both levels lie below mid-supply at every corner (0.83 and 0.92 V at ff_85C_1v89), and between them both lines are on, so no level of t_k leaves every line off. The NAND3 stack is W=3 so that it pulls select_n down in time with its here input at mid-supply at ss_m20C_1v71 (Design failures, gross error with t16 at mid-supply).

## Timing window

The word lines may rise only while clk_buf and clk_late are both low. Two bounds set the window.

- **Early side.** The latches' reset state reads as all ones, which selects line 31, and a comparator that decides low turns its own line off only after its t has fallen and its NAND3 has raised select_n. clk_late must therefore fall after the select of a comparator with 4 mV of overdrive has risen. Until then a stale selection, line 31 above all, could discharge bit lines (Gray 10000 adds 16 LSB to codes 0 to 15).
- **Late side.** A comparator that decides just after clk_late turns its line off and the line below on, and the line below must discharge the bit lines that the two codes share before clk_buf rises and the TSPC flip-flops capture.

The word-line driver's PMOS stack has clk_buf at vdd, clk_late in the middle and select_n next to the word line, so an unselected line never shares charge with the stack's inner nodes when clk_late falls.

The timing_window testbench converts code 0, then an input 4 mV below tap 16, then one 4 mV below tap 31, and times each edge from the falling edge of clk. The figures are from the CI run of commit 637f8eb, with the drawn row extracted (ff_85C_1v71 from signoff/crossings.toml in the same run):

| time after clk falls | tt_27C_1v80 | ss_m20C_1v71 | ff_85C_1v89 | ff_85C_1v71 |
|---|---|---|---|---|
| clk_buf falls | 0.310 ns | 0.383 ns | 0.266 ns | 0.300 ns |
| t31 falls, code 0 | 0.647 ns | 0.819 ns | 0.547 ns | 0.630 ns |
| select_n of line 31 rises, code 0 | 0.702 ns | 0.893 ns | 0.591 ns | 0.679 ns |
| t16 falls, 4 mV | 0.721 ns | 0.904 ns | 0.617 ns | 0.723 ns |
| t31 falls, 4 mV | 0.713 ns | 0.902 ns | 0.609 ns | 0.709 ns |
| select_n of line 31 rises, 4 mV | 0.795 ns | 1.012 ns | 0.675 ns | 0.784 ns |
| clk_late falls | 0.842 ns | 1.085 ns | 0.702 ns | 0.793 ns |
| capture (clk_buf rises) | 1.528 ns | 1.587 ns | 1.488 ns | 1.519 ns |
| early margin, clk_late after the 4 mV select | 47 ps | 73 ps | 27 ps | 9 ps |
| window, clk_late to capture | 0.686 ns | 0.502 ns | 0.786 ns | 0.726 ns |

The drawn row decides 60 to 90 ps later than the schematic did, and the clk_late delay line now carries gate loads on its last two stages, which moved clk_late 47 to 75 ps later (Design failures, the drawn latch was slower than its schematic). wl31 stays below 0.01 of vdd after clk_late in the 4 mV conversion at every corner, and the rows select_before_late (early margin at least 0) and word_line_4mv (at most 0.1 of vdd) hold the early side. clk_late comes from a chain of inverters after clk_buf, which slows more than the comparators do at the slow corner, so the fast corner at 1.71 V sets its length and ss_m20C_1v71 keeps 73 ps of early margin that the late side would rather have.

The late side was last measured with `make late-decision-margin` before the drawn row and its later clk_late, so the record below is 75 ps more generous at ss_m20C_1v71 than the present circuit, and the target was not run again. It runs the late_decision testbench at ss_m20C_1v71 with the clock period at 2.5, 2.25 and 2.0 ns and records every run, failures too, in doc/late_decision_margin.txt. On commit 5729d47 every line reads within 1 LSB at 2.5 and 2.25 ns. At 2.0 ns, where capture comes 0.33 ns after clk_late, t16, t22 and t11 falling from 5 ps before to 96 ps after clk_late read code 0 (up to 22 LSB), because neither line has discharged the shared bit lines when the register captures. The fastest clock tried at which the slow corner still reads within 1 LSB is therefore 444 MHz (2.25 ns), and a decision at clk_late needs between 0.33 and 0.45 ns before capture there. Before the mend the same record passed at 2.0 ns (commit 085f878), so the later clk_late took between 0.12 and 0.25 ns of spare time from the late side at ss_m20C_1v71, after the line driver had bought back about 0.1 ns. The late_decision testbench drives t from sources, so a real comparator's slower t edge has less spare than this.

At 400 MS/s the window allows a clk duty cycle from 45 to 55 %. Each half of clk then lasts at least 1.125 ns, which the run at 2.25 ns covers for the decoder, ROM and registers at ss_m20C_1v71. The latch reset in a high half of 1.0 ns works in the ramp500 bench at tt_27C_1v80 and ff_85C_1v89. At ss_m20C_1v71 ramp500's one gross error comes from the low half (Results), and a short high half was not run alone there.

## Power-down

With pd high, the bias grounds vbn, clk_buf is held low and clk_late high. An NMOS on the third stage of each TSPC flip-flop then pulls that stage low, so q4..q0 are held high (Gray 11111, code 21). clk keeps running into the clock driver, whose first gate is a NAND2 of clk and the inverse of pd, so a running clk draws no switching current in power-down. Every latch then rests decided with its tail on and no static current. The ladder stays across the reference pins and draws 9.0 mA from them at tt_27C_1v80 (powerdown bench, CI run of commit 5729d47). The bias takes its current from vrefp through a PMOS switch whose gate is pd, so in power-down that switch is off and the bias draws only leakage from the references.

- When pd rises, vbn discharges through the bias's pull-down in about 30 ns, and the supply current reaches its floor only after that. With the first latch and an ungated clock driver, a variant of the powerdown testbench that raised pd after two conversions still drew 20.5 µA from 43 to 53 ns after pd rose.
- When pd falls, vbn recovers through the bias resistor from vrefp. Until then the preamplifiers have too little gain, and the codes are wrong, up to code 31 for an input at code 16. The powerdown testbench finds every code right from the 9th conversion after pd falls at tt_27C_1v80, and from the 10th and 8th at ss_m20C_1v71 and ff_85C_1v89 (CI run of commit 5729d47).

Outputs are not valid during power-down or for 40 cycles after it.

## Reference pins

The ladder and the bias draw their current through the benches' 2 Ohm reference sources, so the pins sit inside 1.0 and 1.6 V. Every ideal code is taken from the pins, and full scale is therefore set at the reference pins, not at the sources. The ladder bench prints the pins at its operating point, with vin held at mid-scale and the latches in reset. The figures below are from `signoff sim` of the ladder bench on commit bb86afd. The resistance is the pin-to-pin voltage over the current that returns at vrefn, and the current is the one drawn from vrefp, which also feeds the bias.

| figure | tt_27C_1v80 | ss_m20C_1v71 | ff_85C_1v89 |
|---|---|---|---|
| reference input resistance (reference_resistance_ohm) | 62.71 Ohm | 69.47 Ohm | 57.75 Ohm |
| reference current (reference_current_ma) | 9.15 mA | 8.31 mA | 9.90 mA |
| vrefp at the pin (vrefp_v) | 1.5817 V | 1.5834 V | 1.5802 V |
| vrefn at the pin (vrefn_v) | 1.0180 V | 1.0163 V | 1.0194 V |

## Drawn comparator row

The comparator row is drawn by layout/comparator_row.tcl, a Magic script that `make layout` runs with the kit's magicrc. It writes build/layout/comparator_row.gds, which is not committed. Every device comes from the kit's Magic generators, and the script places them and draws every wire by hand. The row holds four copies of one slice cell at a pitch of 24 µm, the four ladder segments stacked below them, and the clock spine above. doc/comparator_row.png is a plot of the GDS made by layout/plot_row.py (`make doc/comparator_row.png`).

![Drawn comparator row](doc/comparator_row.png)

- A slice holds, from the bottom, its two loads with a dummy bar outside each (res_high_po at W=0.69 µm, one generator array), the input pair in a P-tap ring with the tail split into two halves of four fingers on either side, and the latch with its output inverters in their own P-tap and N-tap rings.
- The input pair is two two-finger devices with the gates in the order A B B A (vin outside, vtap inside) and a shorted dummy finger at each end, with one gate line for each input. outn takes the two outer drain strips and outp the two inner ones.
- Each output runs straight up from its load to its latch pin on one metal3 line, either side of the tap line. outn's strips face the dummies and its join spans the pair, so outp carries a stub of metal3 beside its load that gives both outputs the same wiring.
- The loads, the output lines, the latch's input pair, cross pairs, reset switches and detectors are mirrored about the slice's axis.
- The clock enters at the middle of the row and branches twice, so every latch sees the same length of metal and the same four vias.
- Each tap reaches its preamp through a wire of the same length (63.1 µm of metal2 and metal3) from its own pick-up point on the ladder.
- The ports are labelled on metal in the top cell, in the order of spice/comparator_row.spice.

signoff/comparator_row.toml (kind analog) runs DRC with the kit's KLayout deck and Magic's full rules, LVS, and a capacitance-only extraction of the row. Its one row holds the extracted preamp bandwidth of the worst of the four slices to the specification's 600 MHz, with the row placed at taps 13 to 16 of the whole ladder (benches/row_ac.sp). signoff/calgray.toml and signoff/crossings.toml list the row with its layout, so every bench that uses comparator_row simulates the extraction. The leaves stay listed for slice_dc, which uses a slice on its own. Estimated wire loads stay in calgray.spice and comparator_array.spice, because the top is not drawn. The extraction renumbers every device, so inner nets of the row are probed by their flat names (xslice4_latp) where signoff does not give them (Design failures, probes into the drawn row).

The drawn row's own figures, from `signoff run signoff/comparator_row.toml` on a fresh clone of commit 201badd:

| figure | tt_27C_1v80 | ss_m20C_1v71 | ff_85C_1v89 | source |
|---|---|---|---|---|
| area (comparator_row.area_um2) | 10196 µm² | | | layout |
| wiring capacitance (comparator_row.wiring_fF) | 644 fF | | | extracted row |
| preamp bandwidth, worst of the row's four slices (limit 600 MHz) | 756 MHz | 664 MHz | 875 MHz | extracted row (row_ac) |
| the same on the schematic | 1108 MHz | 955 MHz | 1307 MHz | schematic (row_ac, `signoff sim --schematic` on commit 201badd) |

Each slice's outp and outn carry 9.56 and 9.52 fF of wiring, latp and latn 6.1 fF each with 1.0 fF between them, and clk_b 6.1 fF (slice 1 of the extraction that `signoff run signoff/comparator_row.toml` writes). The extraction also moves every slice's trip point up by 2 to 3 mV, which the trip_shift row does not allow (Results).

## Trip points and DNL

The linearity testbench finds the 31 trip points of the loaded ladder and array together, under fixed-seed mismatch. It simulates the converter's own comparator array (the ladder, the 32 slices and the reference decoupling), the bias and the clock driver, with capacitors in place of the line decoder's load on each t line and of the decoder's and registers' load on clk_buf and clk_late (benches/linearity_array.spice), which saves about a third of the converter's devices. Each staircase gives every comparator that is still being searched one clock cycle near its own tap, in ascending order.

The search steers on the time after the latch's own clock (clk_b) rises at which |latp − latn| first reaches vdd/2. That time grows by the regeneration time constant for each factor of e less overdrive, so 1 mV · exp((t_1mV − t)/τ), signed by the decision, reads as overdrive. The decision is the sign of latp − latn 0.6 ns after clk_buf falls, and the decisions bracket the trip point. Steps stay inside the bracket (regula falsi of the Illinois kind), and the search bisects when three steps have not halved the bracket. A comparator is done once its bracket is below 0.01 LSB, and the search fails after eight staircases. The starting τ and t_1mV of each corner were fitted from earlier runs of the same mismatch samples, and each run learns its own τ from its points. DNL and missing codes then come from calgray's own DNL function.

`make linearity-check` compares the staircase with a plain bisection of comparators 1 and 16 on a DC input, in the same mismatch sample, at the three corners, and writes doc/linearity_check.txt. On mismatch samples 1 and 2 the two agreed within 0.006 LSB at every corner (commit a99eac2, not re-run on the present circuit), against the 0.01 LSB that the search is held to. An earlier record, made before the clock driver's input stage was gated by pd (commit b97a6f5), agreed within 0.005 LSB, but the same samples gave DNL up to 0.12 LSB apart on the two circuits (tt_27C_1v80 sample 1: +0.41 / −0.36 LSB on commit 10217e1, +0.29 / −0.25 LSB in the CI run of 6f0120d, which `signoff sim` on that commit repeats exactly).

Mismatch draws are handed out in the order in which devices are expanded, so a fixed seed gives a new set of offsets whenever the netlist gains or loses devices ahead of the slices. The clock driver gained devices ahead of the rows between those two commits. In the same samples the bisected trip points of comparators 1 and 16 moved by 3.4 to 3.8 mV, which is two offset sigmas and the size of a new draw. A run outside CI showed the effect. With one more bias cell placed ahead of the slices in the offset deck, the tap-1 offsets of samples 1 and 2 at tt_27C_1v80 moved from −0.09 and 2.18 mV to 1.61 and 3.20 mV, while the slices were unchanged. A sample number therefore names a draw of one netlist, not of the design, and an extraction renumbers every device.

## Error model

A 4096-sample sine of the whole converter would take about 4 CPU-hours, so the SNDR near Nyquist comes from a model of the converter's errors (calgray/model.py, numpy and scipy). The model converts an input sample by sample. Each comparator k compares the input at the vin pin with its own tap through its preamplifier, and the line decoder and ROM turn the 31 decisions into a code as the circuit does. Every figure that the model takes comes from block simulations that the bench makes at its own corner through signoff's header and netlist, so they follow the extracted comparator row. Nothing is read from another bench's run.

| term | equation in the model | block simulation (calgray/blocks/) |
|---|---|---|
| static ladder | taps of the loaded ladder | operating point of the array (ladder, 32 slices, bias, clock driver, capacitors for the decoder), vin at mid-scale, latches in reset |
| dynamic tap error | deviation_k = (a0_k + a1_k·x + a2_k·x²)·dv/dt + b_k·x + c_k at the sampling edge, x = v − 1.3 V | least-squares fit over 14 sampling edges of a 39 ns transient of the array under the near-Nyquist sine through 50 Ω |
| kick-back | tap shift −Σ_j Z_kj·Q_j/T during the decision, with Z the ladder's resistance matrix; pin shift −R_s·Σ_j Q_in,j/T | charge that one slice draws from its tap and from vin between clk falling and its own balanced decision (T), with vin 50 mV above its tap, balanced and 50 mV below |
| 50 Ω source | R_s·C(v)·dv/dt = v_s − v | AC at the vin pin of the array at 15 levels from 0.95 to 1.65 V, at the sine's frequency |
| preamplifier | the pair's DC transfer, then two real poles | AC from 1 MHz to 20 GHz and a DC sweep of the slice at tap 16 in the whole ladder, latch in reset |
| offsets | mismatch-free offset, straight from tap 1 to tap 31, plus a draw of N(0, σ) for each comparator | bisection of the slices at taps 1 and 31, with mismatch off and at the fixed seeds 1 to 8 |
| noise (estimate) | N(0, σ_n) at each comparator and conversion | .noise of the slice at tap 16, 1 kHz to 20 GHz, divided by the gain |
| metastability | undecided below v_ref·exp(−(t_d − t_ref)/τ), read as one | decision times of the slice at tap 1 at 10 µV to 10 mV, clocked by the clock driver; t_d from clk_buf falling to clk_late falling |
| decoding | line k = t_(k−1)·t_k·not t_(k+1), the OR of the selected lines' Gray words | as the line decoder and ROM |

The pair saturates before its load's poles, so a full-scale step leaves a preamplifier pinned and a fast input crosses a tap late by a time that depends on its slope and on the overdrive it came from. That is the model's signal-dependent delay. The kick-back charges are small because most of what a slice draws at its edge flows back as its preamp recovers. They still move every trip point up by about 0.05 LSB through the 50 Ω source, and the ladder's share follows k(32 − k). Clock jitter, skew between slices and the ladder's resistor mismatch are not modelled.

The model bench converts a coherent sine of 1951 cycles in 4096 samples (190.5 MHz at 400 MS/s), 15.5 LSB in amplitude about the middle of the reference pins, for the fixed offset seeds 1 to 16, and prints the worst SNDR as model.sndr_db. The sine bench's 0.29 V about 1.3 V is 16.5 LSB of the pins' LSB and clips by half an LSB at each end, so its SNDR is lower than an unclipped sine would give. The model bench also prints every block figure it used, and a budget: each term alone, with every other term off, referred to the ideal converter's carrier, over the ideal quantisation noise.

In the CI runs of commits 0d561fa and 2794127 the model gives the SNDR below, on the extracted row, with the same figures in both runs. The transistor sine bench gave 30.74 dB at tt_27C_1v80 in the same run, over 128 samples with no mismatch and the clipping above, against the model's 30.93 dB with the mismatch-free offsets. The budget rows take each term alone. They do not add exactly: with every term on, the noise is less than their sum, so the terms interact.

| LSB² of the pins' LSB | plan | tt_27C_1v80 | ss_m20C_1v71 | ff_85C_1v89 |
|---|---|---|---|---|
| quantisation of the 15.5 LSB sine (plan: 16 LSB) | 0.083 | 0.0779 | 0.0779 | 0.0779 |
| offsets, σ of one slice from seeds 1 to 8 | 0.015 | 0.0124 (1.66 mV) | 0.0102 (1.64 mV) | 0.0155 (1.71 mV) |
| static ladder errors (no resistor mismatch in the model) | 0.003 | 0.0000 | 0.0000 | 0.0000 |
| dynamic tap error | 0.010 | 0.0013 | 0.0014 | 0.0012 |
| preamplifier's signal-dependent delay | 0.008 with the next row | 0.0216 | 0.0213 | 0.0156 |
| 50 Ω against the input capacitance | | 0.0074 (2.16 pF) | 0.0095 (2.13 pF) | 0.0077 (2.19 pF) |
| kick-back into the ladder and vin | | 0.0001 | −0.0001 | 0.0014 |
| comparator noise (estimate) and metastability | 0.002 | 0.0003 | 0.0002 | 0.0004 |
| sum of the terms, and its SNDR | 0.121, 30.2 dB | 0.1210, 29.97 dB | 0.1205, 29.99 dB | 0.1198, 30.01 dB |
| model SNDR, worst of the 16 offset seeds (model.sndr_db) | ≥ 28 dB, stretch 29.5 dB | 30.33 dB | 30.29 dB | 30.82 dB |
| model SNDR, mean of the 16 seeds | | 30.71 dB | 30.48 dB | 31.08 dB |
| model SNDR, mismatch-free offsets and no noise | | 30.93 dB | 31.00 dB | 31.11 dB |

The block figures behind these come from the same run. The preamplifier at tap 16 has a gain of 7.22, 7.93 and 6.45, poles at 773 MHz and 7.1 GHz, 669 MHz and 7.1 GHz, and 911 MHz and 7.0 GHz (within 3.2 % of the AC response up to 2 GHz), and 262, 220 and 316 µV of input noise. The latch regenerates with τ of 41, 100 and 30 ps, and clk_late falls 516, 684 and 419 ps after clk_buf, so a comparator is left undecided below 16, 85 and 19 µV of overdrive. The peak tap disturbance in the array's own transient is 0.217, 0.236 and 0.207 LSB, and the coupling fit leaves 0.18, 0.20 and 0.16 mV rms.

The model_match testbench runs the whole converter at tt_27C_1v80 on a ramp of 0.125 LSB a sample (2.34 mV at the sources) and places each transition at the middle of the step where the code first reaches it. It runs the same block simulations without the offset seeds, and computes the model's transitions by bisection on DC inputs with the mismatch-free offsets. transition_error_lsb is the largest distance between the two, and resolution_lsb (half a step, 0.067 LSB of the pins' LSB) is printed beside it. The model also converts the ramp's own samples, and sampled_code_mismatches counts the samples where its code differs.

In the CI run of commit 2794127, with a ramp of 244 samples from 1.0 V + 13 LSB/16 at the sources, the largest distance was 0.097 LSB (transition 31), against the specification's 0.3 LSB and a resolution of 0.067 LSB. The distances average −0.009 LSB, and the model's code differs from the transistors' in 12 of the 244 samples, each next to a transition. The CI run of 0d561fa, with 256 samples on the same grid, gave the same figures. Every transition of the transistor ramp sits 0.12 to 0.31 LSB above its ideal tap, mostly the drawn latch's offset of about 3 mV (Results). The model's share of the input kick-back is about 0.05 LSB of it (Design failures, the model's first transitions).

![model transitions against the transistor ramp](doc/model_transitions.png)

doc/model_transitions.png is drawn by benches/plot_model.py (`make doc/model_transitions.png`) from the transitions.csv that the model_match run of the CI run of 2794127 wrote. Each transistor transition carries its half-step as an error bar.

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit b4fc80f, which ran `signoff run` on signoff/calgray.toml over the three corners, unless the text names another run. That run stopped at the model bench at ss_m20C_1v71, where one step of a trip search left the latch undecided (Design failures, preamplifier bandwidth with slow devices when hot), so the model's figure at that corner comes from `signoff sim` of the model bench on commit 201badd, which mends the search and leaves the circuit as it was. The rows of signoff/comparator_row.toml and signoff/crossings.toml come from `signoff run` of signoff/comparator_row.toml and signoff/crossings.toml on a fresh clone of commit 201badd, which gave SIGNOFF PASS on both. Every bench that uses the comparator row simulates its extraction. A cell with two values gives the extracted row first and, after the slash, the schematic figure of the CI run of commit 5729d47, which had estimated wire loads in place of the drawn row. slice_dc and late_decision use no row, so they have one value. Mismatch figures use the fixed seeds 1 to 30 (offset) and 1 to 3 (linearity).

| figure | limit | tt_27C_1v80 | ss_m20C_1v71 | ff_85C_1v89 | bench | source |
|---|---|---|---|---|---|---|
| missing codes, 400 MS/s ramp | 0 | 0 / 0 | 0 / 0 | 0 / 0 | ramp | extracted / schematic |
| output steps that go down | 0 | 0 / 0 | 0 / 0 | 0 / 0 | ramp | extracted / schematic |
| worst error | ≤ 1 LSB | 1 / 1 LSB | 1 / 1 LSB | 1 / 1 LSB | ramp | extracted / schematic |
| latest q change after clk rises | ≤ 0.7 ns | 0.458 / 0.459 ns | 0.574 / 0.574 ns | 0.387 / 0.387 ns | ramp | extracted / schematic |
| earliest q change after clk rises | | 0.407 / 0.407 ns | 0.510 / 0.510 ns | 0.343 / 0.343 ns | ramp | extracted / schematic |
| missing codes, 500 MS/s ramp (stretch) | 0 | 0 / 0 | 30 / 0 | 0 / 0 | ramp500 | extracted / schematic |
| worst error, 500 MS/s ramp (printed, not judged) | | 1 / 1 LSB | 31 / 22 LSB | 1 / 1 LSB | ramp500 | extracted / schematic |
| worst error, near-Nyquist sine | ≤ 1 LSB | 1 / 1 LSB | | | sine | extracted / schematic |
| total power, supply and references | ≤ 25 mW | 24.0 / 22.9 mW | | | sine | extracted / schematic |
| SNDR of the 128-sample sine (printed, not judged) | | 31.1 / 31.3 dB | | | sine | extracted / schematic |
| SNDR near Nyquist, worst of 16 offset seeds | ≥ 28 dB, stretch 29.5 dB | 30.74 dB | 30.57 dB | 30.94 dB | model | model of the extracted row |
| model's transitions against a transistor ramp, largest distance | ≤ 0.3 LSB | 0.117 LSB (resolution 0.067) | | | model_match | model and extracted |
| worst error, input bisected to within 1 µV of tap 16 | ≤ 1 LSB | 0 / 0 LSB | 0 / 0 LSB | 0 / 0 LSB | metastable | extracted / schematic |
| worst error over every bisection step | ≤ 1 LSB | 1 / 1 LSB | 1 / 1 LSB | 1 / 1 LSB | metastable | extracted / schematic |
| smallest latch split at the falling edge of clk_late | ≤ 200 mV | 4.29 / 13.0 mV | 1.67 / 3.79 mV | 7.06 / 7.34 mV | metastable | extracted / schematic |
| word lines rising after clk_late falls, worst step | ≤ 2, adjacent | 2 / 2, adjacent | 2 / 2, adjacent | 2 / 2, adjacent | metastable | extracted / schematic |
| word lines selected, fewest in a step | ≥ 1 | 1 / 1 | 1 / 1 | 1 / 1 | metastable | extracted / schematic |
| highest other word line after clk_late, over vdd | ≤ 0.1 | 0.005 / 0.005 | 0.004 / 0.004 | 0.005 / 0.005 | metastable | extracted / schematic |
| mismatch-free trip point of comparator 16, from its tap (pending) | ≤ 1.875 mV | 2.76 / 0.147 mV | 2.37 / 0.330 mV | 3.16 / 0.087 mV | metastable | extracted / schematic |
| latest latch decision reached, after clk falls | | 1.063 / 0.912 ns | 1.702 / 1.379 ns | 0.860 / 0.767 ns | metastable | extracted / schematic |
| clk_late after the select of a 4 mV comparator | ≥ 0 ps | 43 / 53 ps | 69 / 91 ps | 24 / 31 ps | timing_window | extracted / schematic |
| wl31 after clk_late with comparator 31 at 4 mV, over vdd | ≤ 0.1 | 0.005 / 0.005 | 0.004 / 0.004 | 0.009 / 0.008 | timing_window | extracted / schematic |
| lowest t over vdd, balanced latch from vdd to 0 V | ≥ 0.9 | 1.00 | 1.00 | 1.00 | slice_dc | schematic |
| largest detector current over that sweep | ≤ 10 µA | 0.0005 µA | 0.000002 µA | 0.11 µA | slice_dc | schematic |
| smallest split of latn over latp that pulls t down | ≥ 0.25 V | 0.517 V | 0.591 V | 0.459 V | slice_dc | schematic |
| preamp gain at 1 MHz, worst of taps 1, 16 and 31 | ≥ 6 | 7.13 / 7.09 (tap 1) | 7.75 / 7.79 (tap 1) | 6.43 / 6.31 (tap 1) | preamp_ac | extracted / schematic |
| preamp bandwidth loaded by its latch, worst tap | ≥ 600 MHz | 737 / 845 MHz (tap 16) | 649 / 727 MHz (tap 16) | 850 / 997 MHz (tap 16) | preamp_ac | extracted / schematic |
| lone load resistor noise over sqrt(4kTR) | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | preamp_ac | kit resistor alone |
| preamp input noise at tap 1, 1 MHz to 20 GHz (estimate from .noise) | | 266 / 283 µV | 224 / 236 µV | 319 / 345 µV | preamp_ac | extracted / schematic |
| offset sigma, slice at tap 1, 30 samples | ≤ 3 mV | 1.89 / 1.68 mV | 1.85 / 1.60 mV | 1.97 / 1.79 mV | offset | extracted / schematic |
| offset sigma, slice at tap 31, 30 samples | ≤ 3 mV | 2.18 / 1.99 mV | 2.08 / 1.95 mV | 2.32 / 2.07 mV | offset | extracted / schematic |
| offset mean, slice at tap 1, 30 samples (printed, not judged) | | 2.81 mV | 2.18 mV | 3.51 mV | offset | extracted |
| DNL, worst of mismatch samples 1 to 3 | ±0.8 LSB | +0.28, −0.31 LSB | +0.26, −0.27 LSB | +0.30, −0.35 LSB | linearity | extracted |
| missing codes from the trip points, samples 1 to 3 | 0 | 0 / 0 | 0 / 0 | 0 / 0 | linearity | extracted / schematic |
| staircases, samples 1 to 3 | at most 8 | 6, 6, 6 | 6, 8, 8 | 6, 7, 6 | linearity | extracted |
| peak tap disturbance, near-Nyquist sine | ≤ 0.25 LSB | 0.194 / 0.191 LSB | 0.217 / 0.205 LSB | 0.186 / 0.183 LSB | ladder | extracted / schematic |
| kick-back left at the next sampling edge, worst tap, vin held | ≤ 0.1 LSB | 0.0059 / 0.0005 LSB | 0.0074 / 0.0014 LSB | 0.0003 / 0.0048 LSB | ladder | extracted / schematic |
| worst error, t16, t22 and t11 swept or held at mid-supply | ≤ 1 LSB | 1 LSB | 1 LSB | 1 LSB | late_decision | schematic (no row) |
| supply current in power-down | ≤ 20 µA | 0.35 / 0.37 µA | 0.28 / 0.25 µA | 16.3 / 16.9 µA | powerdown | extracted / schematic |
| reference current in power-down (printed, not judged) | | 9.0 mA | 8.2 mA | 9.7 mA | powerdown | extracted |
| conversions after pd falls until every later code is right | ≤ 40 | 10 / 9 | 11 / 10 | 8 / 8 | powerdown | extracted / schematic |

The schematic DNL of the same samples was +0.32 and −0.28, +0.31 and −0.27, and +0.33 and −0.29 LSB at the three corners, but the extraction renumbers every device, so a sample of the extracted row is a new draw and the two are not compared sample by sample (Trip points and DNL).

signoff/crossings.toml holds the rows that missed at a crossing, each at its own crossing. They passed in that run of commit 201badd:

| figure | limit | crossing | value | bench |
|---|---|---|---|---|
| preamp gain, worst tap | ≥ 6 | ff_85C_1v71 | 6.24 (tap 31) | preamp_ac |
| preamp bandwidth loaded by its latch, worst tap | ≥ 600 MHz | ss_85C_1v71 | 608 MHz (tap 16) | preamp_ac |
| peak tap disturbance | ≤ 0.25 LSB | ff_85C_1v89_rhigh | 0.237 LSB | ladder |
| word lines rising after clk_late, worst step | ≤ 2, adjacent | ff_85C_1v71 | 2, adjacent | metastable |
| highest other word line after clk_late, over vdd | ≤ 0.1 | ff_85C_1v71 | 0.005 | metastable |
| clk_late after the select of a 4 mV comparator | ≥ 0 ps | ff_85C_1v71 | 5.1 ps | timing_window |

The metastable bench at ff_85C_1v71 also gave a worst error of 0 LSB within 1 µV and 1 LSB over every step, and a deepest split of 0.76 mV at clk_late. The ramp, metastable, late_decision and timing_window benches were run once at all five crossings outside CI, on the schematic before the row was drawn (commit 5729d47), and every row held (Crossings). Of them only timing_window was run again on the extracted row, at ss_85C_1v71 (Crossings).

The sine bench's 24.0 mW is calgray's power alone, which leaves 1.0 mW under the 25 mW limit for gray_to_binary (0.7 mW in the plan's budget). The drawn row added 1.1 mW over the schematic's 22.9 mW, because the latch nodes, clk_b and the clock spine now carry their extracted wiring, which the schematic left out, and the clk_late delay line gained gate loads. gray_to_binary is not yet part of the sine bench, and its power will be added to the figure once it is (signoff/pending).

The extracted row moves every slice's trip point up by 2 to 3 mV more than the schematic did. The offset bench puts the mean of its 30 samples at 2.81, 2.18 and 3.51 mV at tap 1, and the metastable bench puts comparator 16's mismatch-free trip point 2.76, 2.37 and 3.16 mV above its tap, against 0.09 to 0.33 mV on the schematic. That misses the project's trip_shift row (1.875 mV), which stands in signoff/pending. A scratch extraction with the latch nodes' capacitors removed gave 1.49 mV at tap 1 instead of 3.10 mV (`signoff sim` of offset with `--samples 0` at tt_27C_1v80 on commit 200c69b). The shift also follows any imbalance between the preamp outputs' wiring, by about 0.6 mV per fF, which is why outp carries a balance stub. In the drawn latch, latn runs 1.1 µm nearer clk_b than latp and couples 0.68 fF to it against 0.41 fF, so the rising clk_b pushes latn more and biases every decision the same way. The shift is common to all slices, so it moves the converter's offset by about 0.15 LSB and leaves DNL and the offset sigma (taken about the mean) unchanged. Placing clk_b between the two tracks broke LVS, and the fix still to draw is a twist of the latp and latn tracks at the slice's axis.

At 500 MS/s and ss_m20C_1v71 the converter reads code 0 for every sample, so the stretch row all_codes_500 misses all 31 codes there. clk_late now falls 0.50 ns before capture at 400 MS/s and ss_m20C_1v71, so at 500 MS/s about 0.25 ns is left, much less than a decision at clk_late needs. On the schematic, with clk_late 75 ps earlier, the same run saw every code with one error of 22 LSB. The 400 MS/s ramp has no such error at any corner.

Every limit that is not met yet, and every part that is not built yet, is listed in signoff/pending with its reason.

## Gray-to-binary logic

gray_to_binary (rtl/gray_to_binary.sv) registers q4..q0 in static flip-flops on the falling edge of clk, converts the held Gray code to binary through an XOR chain, and registers the result on the falling edge one cycle later. q moves 0.34 to 0.57 ns after clk rises, so the falling edge sits between two changes, and a q left between the rails by a late decision is resolved once by the Gray register before the XORs fan it out. code4..code0 is valid two clock cycles after the sampling edge. The clock passes through the kit's clock-gating cell (sky130_fd_sc_hd__dlclkp_1) with pd as its disable, and the registers are held at 0 in reset while rst_n is low or pd is high.

| port | direction | function |
|---|---|---|
| clk | input | converter clock, registers on its falling edge |
| rst_n | input | asynchronous reset, active low |
| pd | input | power-down, stops the clock and holds the registers at 0 |
| gray[4:0] | input | q4..q0 of the converter |
| code[4:0] | output | binary code |

- The logic testbench (rtl/gray_to_binary_tb.sv, run by benches/logic.py in Icarus with the kit's functional cell models) applies every code in Gray and in binary order and 400 random codes 0.45 ns after each rising edge, and checks each code two falling edges later. It also counts unknown output bits in reset and in power-down, and falling edges of the gated clock in power-down. `signoff sim` of the logic bench on the sources of this section gave 505 checks, 0 failures and 0 unknown bits. The planted fault tests/faults/gray_xor_neighbour.patch (every XOR takes the Gray bit one place up) gave 470 failures.
- The flow bench (flow/run_flow.py) runs the stock OpenROAD flow on sky130hd at 400 MHz (flow/config.mk, flow/constraint.sdc) in its own run folder, and times the routed design with the flow's extracted parasitics in OpenSTA at ss_100C_1v60 and at ff_n40C_1v95, each alone, with a 5 % derate. The input delays of gray[4:0] are the earliest and latest q change after clk rises over the three corners (0.343 and 0.574 ns, ramp bench, CI run of commit 637f8eb). `signoff sim` of the flow bench on the same sources gave 37 cells (500.5 µm²), no routing, antenna, slew, capacitance or fanout violation, a worst setup slack of 0.165 ns (ss, to the code outputs) and a worst hold slack of 0.252 ns (ff). It took 65 CPU-seconds, and 84 in the CI run of f488011, which gave the same figures.
- `make logic-extraction` runs the flow into build/flow and extracts its GDS with Magic over the kit's cell layouts, capacitance only, to build/logic/gray_to_binary.spice (551 transistors). A scratch ngspice run of that netlist at tt_27C_1v80 converted a short Gray sequence correctly and drew 0.62 mW on a random code stream. With pd high at ff_85C_1v89 it drew 6.58 µA with clk toggling and 0.009 µA with clk held, because the clock-gating cell's own clock pin still switches. That is more than the 3.4 µA left under the power-down row, so the extraction is not yet part of the sine, powerdown and late_decision benches, and the logic will be clocked from a node that power-down holds before it joins them (signoff/pending).

## CPU time of the benches

The CI run of commit 637f8eb on a machine of the chip kind with 8 cores took 35.0 min of wall time, and its commands used 210 CPU-minutes, against 25.3 min and 128.7 CPU-minutes for commit 5729d47 on the schematic. Each run is one ngspice thread, so its time from first to last file below is close to its CPU time on that machine. Another machine of the same kind took 1.9 times as long for the ramp (14.7 against 7.8 CPU-minutes, with Sparse, on an earlier commit). Every time-out in signoff/calgray.toml and signoff/crossings.toml is at least six times the figure below, so it stays three times the CPU time on the slower machine. Transient decks use KLU, and preamp_ac runs .noise and stays on Sparse.

| bench | simulated | tt_27C_1v80 | ss_m20C_1v71 | ff_85C_1v89 | schematic, tt_27C_1v80 | time-out |
|---|---|---|---|---|---|---|
| ramp | 351 ns | 8.4 min | 8.6 min | 8.9 min | 5.4 min | 60 min |
| ramp500 | 281 ns | 7.6 min | 6.9 min | 8.0 min | 4.9 min | 55 min |
| sine | 331 ns | 8.0 min | | | 5.3 min | 55 min |
| metastable | 20 to 29 steps of 3.4 ns, 3 to 12 of them at tight tolerances | 8.7 min | 7.8 min | 11.6 min | 10.2 min | 130 min |
| timing_window | a reference run and three conversions | 1.1 min | 1.1 min | 1.0 min | 0.7 min | 8 min |
| linearity, a run | 6 to 8 staircases on the array | 7.2 min at most | 7.4 min at most | 6.8 min at most | 3.6 min | 75 min |
| offset, a sample | 14 steps of 1.25 ns | 10 s | 12 s | 10 s | 6 s | 2 min |
| ladder | 93.5 ns | 2.5 min | 2.4 min | 2.5 min | 1.4 min | 18 min |
| late_decision (no row) | 26 conversions on each of three lines, 202 ns | 5.3 min | 5.4 min | 5.1 min | 5.5 min | 40 min |
| powerdown | 73 ns | 1.4 min | 1.5 min | 1.6 min | 1.1 min | 12 min |
| slice_dc (no row) | DC sweeps | 0.8 min | 0.6 min | 0.8 min | 0.9 min | 8 min |
| preamp_ac | op, ac and .noise at three taps | 18 s | 18 s | 12 s | 9 s | 2 min |
| model | block simulations of the array, the preamp and one slice (eight seeds), then 26 model conversions of 4096 samples | 2.1 min | 2.7 min | 1.8 min | | 18 min |
| model_match | the same blocks without the seeds, and a 621 ns ramp of the whole converter | 15.3 min | | | | 105 min |
| row_ac | op and ac of one drawn row | 1 s | 1 s | 1 s | | 2 min |
| logic (no corner, CI run of f488011) | Icarus, 505 checks | 0.14 s | | | | 2 min |
| flow (no corner, CI run of f488011) | stock flow and OpenSTA at two Liberty corners | 84 s | | | | 20 min |

The extraction adds 644 fF of wiring in 481 capacitors and 16 dummy devices to each of the eight rows, so a transient of the whole converter takes 1.5 to 1.7 times as long as on the schematic, and a linearity run twice as long. The metastable bench took less time than on the schematic at tt_27C_1v80 and ss_m20C_1v71, and its step counts were not compared. signoff/crossings.toml ran the metastable bench at ff_85C_1v71 in 6.6 min, timing_window there in 1.0 min, preamp_ac in 12 s and the ladder at ff_85C_1v89_rhigh in 2.3 min. signoff/comparator_row.toml runs DRC, LVS and extraction of the row in about 10 s. The planted faults rerun slice_dc, preamp_ac and the model bench at the three corners, which took 4.4 min together.

The model bench's figures above come from the CI run of 0d561fa, where it used 124, 163 and 110 CPU-seconds. model_match came from the CI run of 2794127, whose block simulations took 1.6 min and whose ramp took 13.7 min. The ramp bench took 11.7 min in that run against 7.4 min in the run of 0d561fa, because that run's `make test` ran the three configurations side by side and every simulation ran slower while all of them shared the 8 cores. Side by side, the CI runs of 2794127 and caa8e78 took 43.3 and 47.2 min of wall time and used 258 and 281 CPU-minutes, against 43.0 min and 215 CPU-minutes in sequence for 0d561fa, so `make test` runs them in sequence again. The plan's table allows at most 320 CPU-minutes with the extracted row. On the slowest machines of this kind (about 1.9 times slower) the whole run would take about 82 minutes on 8 cores, over the 60-minute bound that the plan sets, which stands in signoff/pending.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. It also needs xschem, ngspice, Magic, Icarus Verilog, Yosys, OpenROAD with the stock flow under $FLOW_HOME, and the sky130A PDK under $PDK_ROOT, and Python 3 with numpy, scipy, matplotlib and pytest, which the Makefile installs in build/venv.

## Set-up

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `make demo` | netlists the schematics, converts a ramp and a sine at tt_27C_1v80, and writes the codes and a PNG plot to doc/codes.png |
| `make test` | netlists the schematics, draws the comparator row, runs the pytest tests, then `signoff run` on each configuration in signoff/ in turn |
| `make fault-metastable` | runs the metastable bench at tt_27C_1v80 on a copy with the output inverter fault applied, and records its output in doc/fault_metastable.txt |
| `make linearity-check` | searches two mismatch samples at each of the three corners by staircase, bisects comparators 1 and 16 in each, and records every run in doc/linearity_check.txt |
| `make doc/model_transitions.png` | plots the model's transitions against the transistor ramp from the model_match run that `make test` left in build/signoff |
| `make logic-extraction` | runs the stock flow on gray_to_binary and extracts its routed layout, capacitance only, to build/logic |
| `make datasheet` | writes doc/datasheet.md and its plots from the run folder that `make test` leaves in build/signoff |
| `make late-decision-margin` | runs the late_decision testbench at ss_m20C_1v71 with clock periods of 2.5, 2.25 and 2.0 ns, and records every run in doc/late_decision_margin.txt |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | hand-written SPICE levels (slice, comparator_row, comparator_array, line_decoder, gray_rom, calgray) |
| layout/ | Magic script of the drawn comparator row and the script of its plot |
| benches/ | ngspice decks and their post scripts |
| calgray/ | Python measurement code, the error model (model.py) and the block simulations it takes its figures from (blocks/) |
| rtl/ | gray_to_binary and its testbench |
| flow/ | the stock flow's configuration, constraints and bench script, and the extraction script |
| signoff/ | configuration, the copied limits, pending |
| tests/ | pytest tests, their inputs, and planted faults |
| doc/ | design review, design failures, crossings, plots and records of the make targets |
