* Calgray late decision of comparator 16 through the line decoder, Gray ROM and output register
.include ../spice/line_decoder.spice
.include ../spice/gray_rom.spice

.param period=2.5n clk_delay=1n steps=24
.param t_ohms=700 t_load=18f t_decide=0.3n t_reset=0.25n
.param t16_high={vdd/2} t16_low={vdd/2} t16_first=0 t16_width=1n t16_step=0

* SUPPLY, CLOCK AND POWER-DOWN
Vdd vdd 0 {vdd}
Vclk clk_source 0 pulse({vdd} 0 {clk_delay} 50p 50p {period/2-50p} {period})
Rclk clk_source clk 50
Vpd pd_source 0 0
Rpd pd_source pd 1k

* CLOCK DRIVER
xclock clk pd clk_buf clk_late vdd 0 clock_driver

* CLOCK LOADS
* The converter's own wire estimates, the eight comparator-row clock spines
* and the 32 latches that clk_buf clocks
Cwire_clk_buf clk_buf 0 200f
Cwire_clk_late clk_late 0 120f
Crow_clk clk_buf 0 160f
Vlatch_p latch_p 0 1.38
Vlatch_n latch_n 0 1.36
xlatch1 latch_p latch_n clk_buf latp1 latn1 vdd 0 latch
xlatch2 latch_p latch_n clk_buf latp2 latn2 vdd 0 latch
xlatch3 latch_p latch_n clk_buf latp3 latn3 vdd 0 latch
xlatch4 latch_p latch_n clk_buf latp4 latn4 vdd 0 latch
xlatch5 latch_p latch_n clk_buf latp5 latn5 vdd 0 latch
xlatch6 latch_p latch_n clk_buf latp6 latn6 vdd 0 latch
xlatch7 latch_p latch_n clk_buf latp7 latn7 vdd 0 latch
xlatch8 latch_p latch_n clk_buf latp8 latn8 vdd 0 latch
xlatch9 latch_p latch_n clk_buf latp9 latn9 vdd 0 latch
xlatch10 latch_p latch_n clk_buf latp10 latn10 vdd 0 latch
xlatch11 latch_p latch_n clk_buf latp11 latn11 vdd 0 latch
xlatch12 latch_p latch_n clk_buf latp12 latn12 vdd 0 latch
xlatch13 latch_p latch_n clk_buf latp13 latn13 vdd 0 latch
xlatch14 latch_p latch_n clk_buf latp14 latn14 vdd 0 latch
xlatch15 latch_p latch_n clk_buf latp15 latn15 vdd 0 latch
xlatch16 latch_p latch_n clk_buf latp16 latn16 vdd 0 latch
xlatch17 latch_p latch_n clk_buf latp17 latn17 vdd 0 latch
xlatch18 latch_p latch_n clk_buf latp18 latn18 vdd 0 latch
xlatch19 latch_p latch_n clk_buf latp19 latn19 vdd 0 latch
xlatch20 latch_p latch_n clk_buf latp20 latn20 vdd 0 latch
xlatch21 latch_p latch_n clk_buf latp21 latn21 vdd 0 latch
xlatch22 latch_p latch_n clk_buf latp22 latn22 vdd 0 latch
xlatch23 latch_p latch_n clk_buf latp23 latn23 vdd 0 latch
xlatch24 latch_p latch_n clk_buf latp24 latn24 vdd 0 latch
xlatch25 latch_p latch_n clk_buf latp25 latn25 vdd 0 latch
xlatch26 latch_p latch_n clk_buf latp26 latn26 vdd 0 latch
xlatch27 latch_p latch_n clk_buf latp27 latn27 vdd 0 latch
xlatch28 latch_p latch_n clk_buf latp28 latn28 vdd 0 latch
xlatch29 latch_p latch_n clk_buf latp29 latn29 vdd 0 latch
xlatch30 latch_p latch_n clk_buf latp30 latn30 vdd 0 latch
xlatch31 latch_p latch_n clk_buf latp31 latn31 vdd 0 latch
xlatch32 latch_p latch_n clk_buf latp32 latn32 vdd 0 latch

* THERMOMETER CODE 16
* Each t is driven through the 700 Ohm that the slice's t buffer shows on a
* falling edge (tt_27C_1v80) and loaded by the slice's 10f wire and 8f of
* buffer drain. t17..t31 decide low 0.3 ns after clk falls and rise again
* 0.25 ns after it rises, while their latches reset.
Vt_high t_high_source 0 {vdd}
Rt1 t_high_source t1 {t_ohms}
Ct1 t1 0 {t_load}
Rt2 t_high_source t2 {t_ohms}
Ct2 t2 0 {t_load}
Rt3 t_high_source t3 {t_ohms}
Ct3 t3 0 {t_load}
Rt4 t_high_source t4 {t_ohms}
Ct4 t4 0 {t_load}
Rt5 t_high_source t5 {t_ohms}
Ct5 t5 0 {t_load}
Rt6 t_high_source t6 {t_ohms}
Ct6 t6 0 {t_load}
Rt7 t_high_source t7 {t_ohms}
Ct7 t7 0 {t_load}
Rt8 t_high_source t8 {t_ohms}
Ct8 t8 0 {t_load}
Rt9 t_high_source t9 {t_ohms}
Ct9 t9 0 {t_load}
Rt10 t_high_source t10 {t_ohms}
Ct10 t10 0 {t_load}
Rt11 t_high_source t11 {t_ohms}
Ct11 t11 0 {t_load}
Rt12 t_high_source t12 {t_ohms}
Ct12 t12 0 {t_load}
Rt13 t_high_source t13 {t_ohms}
Ct13 t13 0 {t_load}
Rt14 t_high_source t14 {t_ohms}
Ct14 t14 0 {t_load}
Rt15 t_high_source t15 {t_ohms}
Ct15 t15 0 {t_load}
Vt_low t_low_source 0 pulse({vdd} 0 {clk_delay+t_decide} 50p 50p {period/2+t_reset-t_decide-50p} {period})
Rt17 t_low_source t17 {t_ohms}
Ct17 t17 0 {t_load}
Rt18 t_low_source t18 {t_ohms}
Ct18 t18 0 {t_load}
Rt19 t_low_source t19 {t_ohms}
Ct19 t19 0 {t_load}
Rt20 t_low_source t20 {t_ohms}
Ct20 t20 0 {t_load}
Rt21 t_low_source t21 {t_ohms}
Ct21 t21 0 {t_load}
Rt22 t_low_source t22 {t_ohms}
Ct22 t22 0 {t_load}
Rt23 t_low_source t23 {t_ohms}
Ct23 t23 0 {t_load}
Rt24 t_low_source t24 {t_ohms}
Ct24 t24 0 {t_load}
Rt25 t_low_source t25 {t_ohms}
Ct25 t25 0 {t_load}
Rt26 t_low_source t26 {t_ohms}
Ct26 t26 0 {t_load}
Rt27 t_low_source t27 {t_ohms}
Ct27 t27 0 {t_load}
Rt28 t_low_source t28 {t_ohms}
Ct28 t28 0 {t_load}
Rt29 t_low_source t29 {t_ohms}
Ct29 t29 0 {t_load}
Rt30 t_low_source t30 {t_ohms}
Ct30 t30 0 {t_load}
Rt31 t_low_source t31 {t_ohms}
Ct31 t31 0 {t_load}

* COMPARATOR 16
* A pulse one step longer than the clock period moves the falling edge of t16
* one step later in every cycle. t16 stays high through the first cycle.
Vt16 t16_source 0 pulse({t16_high} {t16_low} {t16_first} 50p 50p {t16_width} {period+t16_step})
Rt16 t16_source t16 {t_ohms}
Ct16 t16 0 {t_load}

* DECODER, ROM AND REGISTER
xdecoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ clk_buf clk_late
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
+ vdd 0 line_decoder
xrom wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
+ clk_late g4 g3 g2 g1 g0 vdd 0 gray_rom
xq4 g4 clk_buf pd q4 vdd 0 tspc_flop
xq3 g3 clk_buf pd q3 vdd 0 tspc_flop
xq2 g2 clk_buf pd q2 vdd 0 tspc_flop
xq1 g1 clk_buf pd q1 vdd 0 tspc_flop
xq0 g0 clk_buf pd q0 vdd 0 tspc_flop
Cload_q4 q4 0 10f
Cload_q3 q3 0 10f
Cload_q2 q2 0 10f
Cload_q1 q1 0 10f
Cload_q0 q0 0 10f

.csparam period={period}
.csparam clk_delay={clk_delay}
.csparam steps={steps}
.csparam half_vdd={vdd/2}
.csparam full_vdd={vdd}

.options klu
.control
set num_threads=1
save v(clk) v(clk_buf) v(clk_late) v(t16) v(q4) v(q3) v(q2) v(q1) v(q0)

* T16 AT MID-SUPPLY
* One conversion with t16 held between the rails from the start, which also
* gives the clock edges that place the sweep.
let t_stop = clk_delay + period + 100p
tran 5p $&t_stop
meas tran late_at when v(clk_late)=half_vdd fall=1
meas tran capture_at when v(clk_buf)=half_vdd rise=1
wrdata mid.txt v(clk) v(clk_buf) v(clk_late) v(t16) v(q4) v(q3) v(q2) v(q1) v(q0)

* SWEEP
* The first step falls 50 ps before clk_late and the last 200 ps after the
* capture edge. Each t16 pulse ends 200 ps after its own cycle's capture edge
* at the earliest, so t16 never rises again before the register has taken the
* code.
let late_delay = late_at - clk_delay
let capture_delay = capture_at - clk_delay
let sweep_first = late_delay - 50p
let sweep_span = capture_delay + 200p - sweep_first
let step = sweep_span/(steps - 1)
let first = clk_delay + period + sweep_first - 25p
let width = capture_delay + 200p - sweep_first - 50p
alterparam t16_high = $&full_vdd
alterparam t16_low = 0
alterparam t16_first = $&first
alterparam t16_width = $&width
alterparam t16_step = $&step
reset
let t_stop = clk_delay + (steps + 1)*period + 100p
tran 5p $&t_stop
wrdata sweep.txt v(clk) v(clk_buf) v(clk_late) v(t16) v(q4) v(q3) v(q2) v(q1) v(q0)
echo "period $&period" > timing.txt
echo "clk_delay $&clk_delay" >> timing.txt
echo "steps $&steps" >> timing.txt
.endc
.end
