Crossings
=========

The three corners pair slow devices with cold and fast devices with hot, and each pairs its devices with one resistor and capacitor corner. The specification's ranges also allow slow devices when hot, fast devices when cold, fast devices at the low supply, and either resistor corner with either device corner. Each crossing below was run once outside CI, on the schematic with estimated wire loads (commit 5729d47), before the comparator row was drawn. signoff/crossings.toml now lists the drawn row, so its rows at ff_85C_1v71, ff_85C_1v89_rhigh and ss_85C_1v71 are judged on the extraction in every CI run, and the README gives their figures. Of the five crossings, only slow devices when hot was run again on the extracted row, for preamp_ac and timing_window (below).

The crossings that missed a row are kept as rows in signoff/crossings.toml, which runs the failing bench only at its own crossing:

================================  =====================================================================
corner                            crossing
================================  =====================================================================
ff_85C_1v71                       ff, 1.71 V, 85 C, res and cap low
ff_85C_1v89_rhigh                 ff, 1.89 V, 85 C, res and cap high
ss_85C_1v71                       ss, 1.71 V, 85 C, res and cap high
================================  =====================================================================

Slow and hot, fast and cold
---------------------------

These crossings were run with `signoff sim signoff/calgray.toml BENCH --corner CORNER --at temp=T`.

Ramp
~~~~

Both crossings were run on commit eb3af8d.

============================  ===============  =========  ===========  ==============  ==============  ========
crossing                      missing codes    reversals  worst error  earliest q      latest q        CPU time
============================  ===============  =========  ===========  ==============  ==============  ========
ss_m20C_1v71 at 85 C          0                0          1 LSB        0.495 ns        0.578 ns        6.3 min
ff_85C_1v89 at -20 C          0                0          1 LSB        0.315 ns        0.346 ns        8.1 min
============================  ===============  =========  ===========  ==============  ==============  ========

Every ramp row holds at both crossings. The latest q change at ss_m20C_1v71 and 85 C is 0.578 ns, the latest of any run so far, and still under the q_delay row's 0.7 ns.

Metastable
~~~~~~~~~~

Both crossings were run on commit 76e1759.

============================  ===========  ===========================  ==================  ====================  ==========  ========
crossing                      worst error  split at clk_late, deepest   trip of comparator  word lines after      steps       CPU time
                                           step                         16 from its tap     clk_late, worst step  (tight)
============================  ===========  ===========================  ==================  ====================  ==========  ========
ss_m20C_1v71 at 85 C          0 LSB        0.65 mV                      0.167 mV            2, adjacent           20 (3)      6.3 min
ff_85C_1v89 at -20 C          1 LSB        1.49 mV                      -0.079 mV           2, adjacent           23 (6)      9.5 min
============================  ===========  ===========================  ==================  ====================  ==========  ========

Every metastable row and the trip shift row hold at both crossings, and every step selected at least one word line.

Slow devices when hot, on the extracted row
-------------------------------------------

The preamplifier's bandwidth is lowest with slow devices when hot, because the loads rise with temperature and the pair's transconductance falls. On commit c23cd25 preamp_ac at ss_85C_1v71 gave 591.9, 578.5 and 613.5 MHz at taps 1, 16 and 31, under the specification's 600 MHz, against 617.5 MHz at ss_m20C_1v71. The loads and the output wiring were then redrawn (Design failures, preamplifier bandwidth with slow devices when hot), and signoff/crossings.toml keeps the crossing with the row preamp_bandwidth_hot. The README gives its figure.

On the circuit of commit b4fc80f, `signoff sim signoff/crossings.toml timing_window --corner ss_85C_1v71` gave an early margin of 66.1 ps, a window of 0.52 ns from clk_late to capture and wl31 at 0.005 of vdd, so the timing window holds there too. The ramp, metastable and late_decision benches were not run again at this crossing on the extracted row.

Fast at the low supply, and the resistor corners
------------------------------------------------

The crossings ff_85C_1v71 and ff_85C_1v89_rhigh were run with `signoff sim signoff/crossings.toml BENCH --corner CORNER`. The slow devices with low resistors (ss_m20C_1v71_rlow: ss, 1.71 V, −20 C, res and cap low) were run from a copy of that configuration with this corner added, which is not kept.

On commit 3d0d9c7 two project rows missed:

=======================  =====================  ===================  ==========  ========
row                      crossing               figure               limit       CPU time
=======================  =====================  ===================  ==========  ========
preamp_gain              ff_85C_1v71            5.55 (tap 1)         ≥ 6         6 s
ladder_disturbance       ff_85C_1v89_rhigh      0.260 LSB (tap 15)   ≤ 0.25 LSB  1.0 min
=======================  =====================  ===================  ==========  ========

The preamp_ac run at ff_85C_1v71 also gave a worst bandwidth of 1011 MHz, and the ladder run at ff_85C_1v89_rhigh a kick-back of 0.0044 LSB. Both misses were mended on commit 41a126a by a larger bias current, longer preamplifier loads and a wider ladder (Design failures, preamplifier gain at the low supply and tap disturbance with high resistors). Commit 4b685ab then took the bias resistor from vrefp, so the tail current no longer follows vdd, with a lower current at tt_27C_1v80 and a ladder of 63 Ohm (Design failures, bias from the reference top). The runs of commit 4b685ab are below. signoff/crossings.toml repeats the two rows that had missed, and `signoff run signoff/crossings.toml` gave SIGNOFF PASS on commit 3818a63, whose circuit is that of 4b685ab (gain 6.15, disturbance 0.235 LSB, 1.1 CPU-minutes). On commit dd49e24, with the circuit of 41a126a, it gave 6.15 and 0.237 LSB.

============================  ===============  ==================  ==================  ==================
bench and figure              limit            ff_85C_1v71         ff_85C_1v89_rhigh   ss_m20C_1v71_rlow
============================  ===============  ==================  ==================  ==================
preamp_ac, worst gain         ≥ 6              6.15 (tap 31)       7.21 (tap 1)        6.78 (tap 1)
preamp_ac, worst bandwidth    ≥ 600 MHz        986 MHz (tap 16)    729 MHz (tap 16)    993 MHz (tap 16)
preamp_ac, CPU time                            6 s                 7 s                 7 s
ladder, peak disturbance      ≤ 0.25 LSB       0.187 LSB           0.235 LSB           0.160 LSB
ladder, kick-back             ≤ 0.1 LSB        0.0027 LSB          0.0040 LSB          0.0002 LSB
ladder, CPU time                               1.0 min             1.2 min             1.0 min
slice_dc, lowest t over vdd   ≥ 0.9            1.00                1.00                1.00
slice_dc, detector current    ≤ 10 µA          0.079 µA            0.11 µA             0.000002 µA
slice_dc, split to fall       ≥ 0.25 V         0.427 V             0.459 V             0.591 V
slice_dc, CPU time                             0.6 min             0.7 min             0.5 min
offset sigma, tap 1           ≤ 3 mV           1.73 mV             1.68 mV             1.69 mV
offset sigma, tap 31          ≤ 3 mV           2.05 mV             2.00 mV             2.00 mV
offset, CPU time                               3.0 min             3.1 min             2.6 min
============================  ===============  ==================  ==================  ==================

Offsets are the sigma of 30 fixed-seed samples. The run at ff_85C_1v71 is `signoff sim signoff/calgray.toml offset --corner ff_85C_1v89 --at vdd=1.71 --samples 30`. An earlier run of 10 samples there, on the circuit before the mend, gave 1.77 and 2.61 mV, and commit 41a126a gave 1.75 and 2.05 mV from 30 samples, under the design ceiling of 2.3 mV like the figures above. An operating point of the loaded ladder and rows on commit 4b685ab, which is not kept as a bench, puts the tail of the slice at tap 1 0.113 V above its saturation voltage at ss_m20C_1v71_rlow and 0.129 V above it at ss_m20C_1v71 (0.11 and 0.13 V on commit 41a126a).

The converter at the five crossings
-----------------------------------

The clock driver's later clk_late (Design failures, word line 31 in every conversion) changes the timing window at every corner, so the converter's benches were run again at all five crossings on commit 5729d47, with the bias from vrefp and the ladder of 63 Ohm. ss_m20C_1v71 at 85 C and ff_85C_1v89 at −20 C used `signoff sim signoff/calgray.toml BENCH --corner CORNER --at temp=T`. The other three used a copy of signoff/crossings.toml with ss_m20C_1v71_rlow added and the ramp and late_decision benches listed, which is not kept. The CPU time is the wall time of each single-thread run, seven at a time on 8 cores.

=====================================  ===============  ==============  ==============  ==============  ==============  ==============
bench and figure                       limit            ss, 85 C        ff, −20 C       ss, res low     ff, res high    ff, 1.71 V
=====================================  ===============  ==============  ==============  ==============  ==============  ==============
ramp, missing codes                    0                0               0               0               0               0
ramp, reversals                        0                0               0               0               0               0
ramp, worst error                      ≤ 1 LSB          1 LSB           1 LSB           1 LSB           1 LSB           1 LSB
ramp, latest q change                  ≤ 0.7 ns         0.594 ns        0.357 ns        0.574 ns        0.386 ns        0.436 ns
ramp, CPU time                                          3.3 min         4.3 min         3.7 min         3.9 min         4.0 min
metastable, worst error within 1 µV    ≤ 1 LSB          0 LSB           1 LSB           0 LSB           1 LSB           
metastable, worst error, every step    ≤ 1 LSB          1 LSB           1 LSB           1 LSB           1 LSB           
metastable, split at clk_late          ≤ 200 mV         2.07 mV         14.4 mV         9.62 mV         16.3 mV         
metastable, word lines after clk_late  ≤ 2, adjacent    2, adjacent     2, adjacent     2, adjacent     2, adjacent     
metastable, word-line excursion        ≤ 0.1 of vdd     0.005           0.005           0.004           0.005           
metastable, trip of comparator 16      ≤ 1.875 mV       0.572 mV        −0.265 mV       0.483 mV        −0.201 mV       
metastable, steps (tight)                               23 (6)          25 (8)          20 (3)          28 (11)         
metastable, CPU time                                    5.3 min         6.7 min         4.2 min         7.7 min         
late_decision, worst of t16, t22, t11  ≤ 1 LSB          1 LSB           1 LSB           1 LSB           1 LSB           1 LSB
late_decision, q margin                                 0.854 V         0.945 V         0.855 V         0.915 V         0.855 V
late_decision, CPU time                                 4.5 min         4.5 min         4.5 min         4.4 min         4.3 min
timing_window, early margin            ≥ 0 ps           85 ps           29 ps           90 ps           36 ps           24 ps
timing_window, wl31 at 4 mV            ≤ 0.1 of vdd     0.005           0.005           0.004           0.007           0.011
timing_window, clk_late to capture                      0.598 ns        0.848 ns        0.577 ns        0.833 ns        0.779 ns
timing_window, CPU time                                 0.6 min         0.5 min         0.5 min         0.5 min         0.5 min
=====================================  ===============  ==============  ==============  ==============  ==============  ==============

Every row holds at every crossing. The metastable bench at ff_85C_1v71 is part of signoff/crossings.toml, and its figures are in the README's results with those of CI. The mismatch-free trip point of comparator 16 moves furthest from its tap at ss with 85 C (0.572 mV), a third of the trip_shift row's 1.875 mV.
