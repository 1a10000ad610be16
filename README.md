# Calgray

Calgray is a 5-bit, 400 MS/s flash ADC on SKY130 for the receive path of a network-link chip. Thirty-one comparator slices compare a single-ended input of 1.0 to 1.6 V with the taps of a res_generic_po ladder. Each slice is an NMOS-pair preamplifier with res_high_po loads, a clocked regenerative latch of the StrongARM kind whose reset switches precharge both outputs to vdd, and two mirrored output inverters that read an undecided latch as a one. Three-input NAND gates then select exactly one word line of a precharged Gray ROM, and TSPC flip-flops register the five Gray bits. A comparator that decides late or never costs at most 1 LSB, never a gross code error.

```
vrefp ── ladder (32 res_generic_po segments of 2.24 Ohm) ── vrefn
vin ──── 32 slices: preamp, latch, output inverters ── t1..t31
t1..t31 ── line decoder (NAND3 + word-line driver) ── wl0..wl31   <── clk_buf, clk_late
wl0..wl31 ── precharged Gray ROM ── g4..g0 ── 5 TSPC ── q4..q0    <── clk_buf
clk ── clock driver ── clk_buf, clk_late        pd ── bias, clock driver
```

The converter samples on the falling edge of clk. The latch resets while clk is high and regenerates while it is low (a local inverter in each latch gives the clock that its tail and reset switches need). Gray code q4..q0 changes shortly after the next rising edge of clk.

## The undecided comparator

The latch is a StrongARM latch. While clk is high, PMOS switches hold latp, latn and the input pair's drains at vdd and the tail is off. When clk falls, the input pair discharges both sides and the cross-coupled inverters regenerate from the imbalance it builds, so the input pair, not the cross pairs, sets the latch's offset. A latch that has not decided sits with latp close to latn, anywhere between the rails.

The detector of t is a PMOS with its gate on latp and its source on latn. It conducts only once latp has fallen a threshold below latn, which happens only after the latch has decided that vin is below the tap. A balanced latch therefore reads as a one at any common-mode level, and so does a latch in reset. A mirror copy with its gate on latn and its source on latp loads the other node equally, and each detector drives one buffer, so t carries the decoder's load alone. The line decoder forms not(t_k) with its own inverter, so every gate that uses comparator k sees the same value.

The slice_dc testbench holds latp and latn equal at every level from vdd to 0 V and reads t and the detectors' current. It then holds latn at each level from vdd down to 0.05 V and sweeps latp up to it, and reads the split at which t falls through half vdd. At tt_27C_1v80 t stays at vdd for every balanced level, each detector draws at most 0.0005 µA, and t falls only once latn is at least 0.52 V above latp (0.84 V with latn at vdd).

The late_decision testbench drives the line decoder, ROM and output register with code 16 on t1..t31 from sources, and moves the falling edge of t16 one step a cycle, from 30 ps before the falling edge of clk_late to 220 ps after the capture edge in 24 equal steps (50 ps at tt_27C_1v80). At tt_27C_1v80 the code is 15 when t16 falls 27 ps before clk_late, and 16 from 23 ps after it on, once bit line 4 has discharged. With t16 held at mid-supply for a whole cycle the code is 16 at every corner, and every q sits at a rail when it is read.

A t between the rails reads as a one in both gates that use it. The NAND3 of line k turns its word line on once t_k is above about 0.72 V, and the inverter on above turns line k−1 off once t_k is above about 0.79 V (DC, ss_m20C_1v71). Both levels lie below mid-supply, and between them both lines are on, so no level of t_k leaves every line off. The NAND3 stack is W=3 so that it pulls select_n down in time with its here input at mid-supply at ss_m20C_1v71 (doc/design_failures.rst).

## Power-down

With pd high, the bias grounds vbn, clk_buf is held low and clk_late high. An NMOS on the third stage of each TSPC flip-flop then pulls that stage low, so q4..q0 are held high (Gray 11111, code 21). clk keeps running into the clock driver, whose first gate is a NAND2 of clk and the inverse of pd, so a running clk draws no switching current in power-down. Every latch then rests decided with its tail on and no static current. The ladder stays across the reference pins and draws 7.9 mA from them.

- When pd rises, vbn discharges through the bias's pull-down in about 30 ns, and the supply current reaches its floor only after that. A variant of the powerdown testbench that raised pd after two conversions still drew 20.5 µA from 43 to 53 ns after pd rose.
- When pd falls, vbn recovers through the bias resistor in about 45 ns. Until then the preamplifiers have too little gain, and the codes are wrong, up to code 31 for an input at code 16. The powerdown testbench finds every code right from the 10th conversion after pd falls.

Outputs are not valid during power-down or for 40 cycles after it.

## Trip points and DNL

The linearity testbench finds the 31 trip points of the loaded ladder and array together, under fixed-seed mismatch. It simulates the ladder, the 32 slices, the bias and the clock driver, with capacitors in place of the line decoder's load on each t line and of the decoder's and registers' load on clk_buf and clk_late (benches/linearity_array.spice), which saves about a third of the converter's devices. Each staircase gives every comparator that is still being searched one clock cycle near its own tap, in ascending order.

The search steers on the time after the latch's own clock (clk_b) rises at which |latp − latn| first reaches vdd/2. That time grows by the regeneration time constant for each factor of e less overdrive, so 1 mV · exp((t_1mV − t)/τ), signed by the decision, reads as overdrive. The decision is the sign of latp − latn 0.6 ns after clk_buf falls, and the decisions bracket the trip point. Steps stay inside the bracket (regula falsi of the Illinois kind), and the search bisects when three steps have not halved the bracket. A comparator is done once its bracket is below 0.01 LSB, and the search fails after eight staircases. The starting τ and t_1mV of each corner were fitted from earlier runs of the same mismatch samples, and each run learns its own τ from its points. DNL and missing codes then come from calgray's own DNL function.

`make linearity-check` compares the staircase with a plain bisection of comparators 1 and 16 on a DC input, in the same mismatch sample, at the three corners, and writes doc/linearity_check.txt. On mismatch samples 1 and 2 the two agreed within 0.005 LSB at every corner (commit b97a6f5), against the 0.01 LSB that the search is held to.

## Results

Every figure below comes from one run of `.ci/run` on a fresh clone of commit 408c146, which ran `signoff run signoff/calgray.toml` over the three corners. All are on the schematic netlists with estimated wire loads. The comparator row is not drawn yet, so no figure is from an extracted layout. Mismatch figures use the fixed seeds 1 to 30 (offset) and 1 to 3 (linearity).

| figure | limit | tt_27C_1v80 | ss_m20C_1v71 | ff_85C_1v89 | bench |
|---|---|---|---|---|---|
| missing codes, 400 MS/s ramp | 0 | 0 | 0 | 0 | ramp |
| output steps that go down | 0 | 0 | 0 | 0 | ramp |
| worst error | ≤ 1 LSB | 1 LSB | 1 LSB | 0 LSB | ramp |
| latest q change after clk rises | ≤ 0.7 ns | 0.442 ns | 0.552 ns | 0.374 ns | ramp |
| earliest q change after clk rises | | 0.392 ns | 0.494 ns | 0.332 ns | ramp |
| missing codes, 500 MS/s ramp (stretch) | 0 | 0 | 0 | 0 | ramp500 |
| worst error, near-Nyquist sine | ≤ 1 LSB | 1 LSB | | | sine |
| total power, supply and references | ≤ 25 mW | 24.2 mW | | | sine |
| SNDR of the 128-sample sine (printed, not judged) | | 31.7 dB | | | sine |
| worst error, input bisected to within 1 µV of tap 16 | ≤ 1 LSB | 1 LSB | 1 LSB | 1 LSB | metastable |
| smallest latch split at the falling edge of clk_late | ≤ 200 mV | 14.8 mV | 8.2 mV | 12.5 mV | metastable |
| word lines rising after clk_late falls, worst step | ≤ 2, adjacent | 2, adjacent | 2, adjacent | 2, adjacent | metastable |
| word lines selected, fewest in a step | ≥ 1 | 1 | 1 | 1 | metastable |
| latest latch decision reached, after clk falls | | 0.709 ns | 1.132 ns | 0.585 ns | metastable |
| inverter threshold above the latch reset level | ≥ 0.25 V | 0.656 V | 0.644 V | 0.696 V | slice_dc |
| inverter threshold above the undecided latch level | ≥ 0.25 V | 0.551 V | 0.453 V | 0.614 V | slice_dc |
| output inverter current at the reset level | ≤ 10 µA | 0.0008 µA | 0.00001 µA | 0.15 µA | slice_dc |
| preamp gain at 1 MHz, worst of taps 1, 16 and 31 | ≥ 6 | 6.61 (tap 1) | 6.81 (tap 1) | 6.19 (tap 1) | preamp_ac |
| preamp bandwidth loaded by its latch, worst tap | ≥ 600 MHz | 1142 MHz (tap 16) | 977 MHz (tap 16) | 1366 MHz (tap 16) | preamp_ac |
| lone load resistor noise over sqrt(4kTR) | 0.9 to 1.1 | 1.00 | 1.00 | 1.00 | preamp_ac |
| preamp input noise at tap 1, 1 MHz to 20 GHz (estimate from .noise) | | 334 µV | 285 µV | 401 µV | preamp_ac |
| offset sigma, slice at tap 1, 30 samples | ≤ 3 mV | 10.2 mV, missed | 11.8 mV, missed | 12.3 mV, missed | offset |
| offset sigma, slice at tap 31, 30 samples | ≤ 3 mV | 9.1 mV, missed | 9.9 mV, missed | 12.1 mV, missed | offset |
| DNL, mismatch samples 1 and 2 | ±0.8 LSB | +1.29 / −1.64 and +1.37 / −1.43 LSB, missed | no value | no value | linearity |
| missing codes from the trip points, samples 1 and 2 | 0 | 3 and 2, missed | no value | no value | linearity |
| peak tap disturbance, near-Nyquist sine | ≤ 0.25 LSB | 0.210 LSB | 0.225 LSB | 0.207 LSB | ladder |
| worst error, t16 swept or held at mid-supply | ≤ 1 LSB | 1 LSB | 1 LSB | 1 LSB | late_decision |
| supply current in power-down (judged at tt) | ≤ 20 µA | 17.5 µA | 16.1 µA | 35.7 µA | powerdown |
| reference current in power-down (printed, not judged) | | 7.9 mA | 7.2 mA | 8.6 mA | powerdown |
| conversions after pd falls until every later code is right | ≤ 40 | 10 | 12 | 8 | powerdown |

The linearity search gave no value in 7 of its 9 runs. It stopped after eight staircases with some comparators unresolved (one at tt_27C_1v80 sample 3, two or three at ss_m20C_1v71, 13 to 17 at ff_85C_1v89), because the split read 40 ps after the edge saturates within about 1 mV of overdrive at ff_85C_1v89 (doc/design_failures.rst). The DNL rows are missed anyway, because of the comparator offset.

The offset is dominated by the latch's own offset, which the preamp divides only by its gain. A StrongARM latch meets the offset limit on the schematic but is not merged yet (doc/design_failures.rst). The ladder was lowered from 201 to 72 Ohm to meet the ladder row, so the references now deliver 7.9 mA.

The power figure is calgray's alone. The Gray-to-binary logic is not built yet, and its power will be added to the figure once it is.

Every limit that is not met yet, and every part that is not built yet, is listed in signoff/pending with its reason.

## CPU time of the benches

Measured on one thread at tt_27C_1v80 with `signoff sim`.

| bench | simulated time | CPU time |
|---|---|---|
| ramp | 351 ns | 7.8 min |
| ramp500 | 281 ns | 6.6 min (ss_m20C_1v71) |
| sine | 331 ns | 6.6 min |
| metastable | 23 steps of 3.4 ns | 7.9 min |
| ladder | 93.5 ns | 2.0 min |
| slice_dc | DC only | a few seconds |
| preamp_ac | op, ac and .noise at three taps | 4.9 s |
| offset | 14 steps of 1.25 ns | 5.5 s without mismatch, 4.9 s a sample |
| late_decision | 26 conversions, 70 ns | 2.0 min |
| powerdown | 73 ns | 1.2 min |
| linearity | 7 staircases, 119 cycles of 2.5 ns (mismatch sample 1) | 7.3 min a sample |

The metastable bench took 4.2 min at ss_m20C_1v71 (18 steps) and 10.4 min at ff_85C_1v89 (27 steps), where the latch regenerates fastest and the bisection has to go deepest.

The whole of `.ci/run` on a fresh clone of commit 408c146 took 30.8 min of wall time on 8 cores and 191 CPU-minutes, against the plan's 210. On 2 cores that would be about 96 minutes.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. It also needs xschem, ngspice and the sky130A PDK under $PDK_ROOT, and Python 3 with numpy, scipy and matplotlib, which the Makefile installs in build/venv.

## Set-up

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `make demo` | netlists the schematics, converts a ramp and a sine at tt_27C_1v80, and writes the codes and a PNG plot to doc/codes.png |
| `make test` | netlists the schematics, runs the pytest tests, then `signoff run` on each configuration in signoff/ |
| `make fault-metastable` | runs the metastable bench at tt_27C_1v80 on a copy with the output inverter fault applied, and records its output in doc/fault_metastable.txt |
| `make linearity-check` | searches two mismatch samples at tt_27C_1v80 by staircase, bisects comparators 1 and 16 in each, and records both in doc/linearity_check.txt |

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
| doc/ | design review, design failures, plots |
