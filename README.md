# Calgray

Calgray is a 5-bit, 400 MS/s flash ADC on SKY130 for the receive path of a network-link chip. Thirty-one comparator slices (NMOS preamplifier with res_high_po loads, clocked latch with reset switch, output inverters whose threshold sits well above the latch's reset level) compare a single-ended input of 1.0 to 1.6 V with the taps of a res_generic_po ladder. Three-input NAND gates select exactly one word line of a precharged Gray ROM, and TSPC flip-flops register the five Gray bits. An undecided comparator reads as a one, so a late decision costs at most 1 LSB.

```
vrefp ── ladder (32 res_generic_po segments) ── vrefn
vin ──── 32 slices: preamp, latch, output inverters ── t1..t31
t1..t31 ── line decoder (NAND3 + word-line driver) ── wl0..wl31   <── clk_buf, clk_late
wl0..wl31 ── precharged Gray ROM ── g4..g0 ── 5 TSPC ── q4..q0    <── clk_buf
clk ── clock driver ── clk_buf, clk_late        pd ── bias, clock driver
```

## Results

No figure has been measured on the converter yet. The comparator slice cells are not built, so the converter benches cannot run; signoff/pending lists every open row with its reason.

| figure | limit | value | run | corner | source |
|---|---|---|---|---|---|
| sine.max_error_lsb | ≤ 1 LSB | not run | sine | tt_27C_1v80 | schematic |
| sine.power_mw | ≤ 25 mW | not run | sine | tt_27C_1v80 | schematic |
| ramp.missing_codes | 0 | not run | ramp | all | schematic |
| metastable.max_error_lsb | ≤ 1 LSB | not run | metastable | all | schematic |

Bench CPU times at tt are not measured yet, because no converter bench has run.

## Tools

The project needs `signoff`, the sign-off command installed on the machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in signoff/pending. It also needs xschem, ngspice and the sky130A PDK under $PDK_ROOT, and Python 3 with numpy, scipy and matplotlib, which the Makefile installs in build/venv.

## Set-up

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `make demo` | netlists the schematics, converts a ramp and a sine at tt_27C_1v80, and writes the codes and a PNG plot |
| `make test` | netlists the schematics, runs the pytest tests, then `signoff run` on each configuration in signoff/ |

CI runs `.ci/run`, which installs what it needs and calls `make test`.

## Layout of the repository

| path | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | hand-written SPICE levels (line_decoder, gray_rom, calgray) |
| benches/ | ngspice decks and their post scripts |
| calgray/ | Python measurement code |
| signoff/ | configuration, the copied limits, pending |
| tests/ | pytest tests and their inputs |
| doc/ | design review and notes |
