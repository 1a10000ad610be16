Crossings
=========

The three corners pair slow devices with cold and fast devices with hot. The specification's ranges also allow slow devices when hot and fast devices when cold, so the ramp and metastable benches were run once at each of those crossings with `signoff sim signoff/calgray.toml BENCH --corner CORNER --at temp=T`, outside CI. Each run is on the schematic with estimated wire loads.

Ramp
----

Both crossings were run on commit eb3af8d.

============================  ===============  =========  ===========  ==============  ==============  ========
crossing                      missing codes    reversals  worst error  earliest q      latest q        CPU time
============================  ===============  =========  ===========  ==============  ==============  ========
ss_m20C_1v71 at 85 C          0                0          1 LSB        0.495 ns        0.578 ns        6.3 min
ff_85C_1v89 at -20 C          0                0          1 LSB        0.315 ns        0.346 ns        8.1 min
============================  ===============  =========  ===========  ==============  ==============  ========

Every ramp row holds at both crossings. The latest q change at ss_m20C_1v71 and 85 C is 0.578 ns, the latest of any run so far, and still under the q_delay row's 0.7 ns.

Metastable
----------

Both crossings were run on commit 76e1759.

============================  ===========  ===========================  ==================  ====================  ==========  ========
crossing                      worst error  split at clk_late, deepest   trip of comparator  word lines after      steps       CPU time
                                           step                         16 from its tap     clk_late, worst step  (tight)
============================  ===========  ===========================  ==================  ====================  ==========  ========
ss_m20C_1v71 at 85 C          0 LSB        0.65 mV                      0.167 mV            2, adjacent           20 (3)      6.3 min
ff_85C_1v89 at -20 C          1 LSB        1.49 mV                      -0.079 mV           2, adjacent           23 (6)      9.5 min
============================  ===========  ===========================  ==================  ====================  ==========  ========

Every metastable row and the trip shift row hold at both crossings, and every step selected at least one word line.

The crossings of passives against transistors (ss with res low, ff with res high) and the other blocks' short benches at these crossings were not run.
