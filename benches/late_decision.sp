* Calgray late decisions of comparators 16, 22 and 11 through the line decoder, Gray ROM and output register
.include ../spice/line_decoder.spice
.include ../spice/gray_rom.spice

.param period=2.5n clk_delay=1n steps=24
.param t_ohms=700 t_load=18f t_decide=0.3n t_reset=0.25n
.param line=16 sweep_high={vdd/2} sweep_low={vdd/2} sweep_first=0 sweep_width=1n sweep_step=0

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

* THERMOMETER CODE
* Each t is driven through the 700 Ohm that the slice's t buffer shows on a
* falling edge (tt_27C_1v80) and loaded by the slice's 10f wire and 8f of
* buffer drain. Below the swept line every t stays high. Above it each t
* decides low 0.3 ns after clk falls and rises again 0.25 ns after clk rises,
* while its latch resets. The swept line's own t gets a pulse one step longer
* than the clock period, which moves its falling edge one step later in every
* cycle, and stays high through the first cycle.
.func t_from(k) {k == line ? sweep_high : vdd}
.func t_to(k) {k < line ? vdd : (k == line ? sweep_low : 0)}
.func t_at(k) {k == line ? sweep_first : clk_delay+t_decide}
.func t_width(k) {k == line ? sweep_width : period/2+t_reset-t_decide-50p}
.func t_period(k) {k == line ? period+sweep_step : period}

* SOURCES
Vt1 t1_source 0 pulse({t_from(1)} {t_to(1)} {t_at(1)} 50p 50p {t_width(1)} {t_period(1)})
Rt1 t1_source t1 {t_ohms}
Ct1 t1 0 {t_load}
Vt2 t2_source 0 pulse({t_from(2)} {t_to(2)} {t_at(2)} 50p 50p {t_width(2)} {t_period(2)})
Rt2 t2_source t2 {t_ohms}
Ct2 t2 0 {t_load}
Vt3 t3_source 0 pulse({t_from(3)} {t_to(3)} {t_at(3)} 50p 50p {t_width(3)} {t_period(3)})
Rt3 t3_source t3 {t_ohms}
Ct3 t3 0 {t_load}
Vt4 t4_source 0 pulse({t_from(4)} {t_to(4)} {t_at(4)} 50p 50p {t_width(4)} {t_period(4)})
Rt4 t4_source t4 {t_ohms}
Ct4 t4 0 {t_load}
Vt5 t5_source 0 pulse({t_from(5)} {t_to(5)} {t_at(5)} 50p 50p {t_width(5)} {t_period(5)})
Rt5 t5_source t5 {t_ohms}
Ct5 t5 0 {t_load}
Vt6 t6_source 0 pulse({t_from(6)} {t_to(6)} {t_at(6)} 50p 50p {t_width(6)} {t_period(6)})
Rt6 t6_source t6 {t_ohms}
Ct6 t6 0 {t_load}
Vt7 t7_source 0 pulse({t_from(7)} {t_to(7)} {t_at(7)} 50p 50p {t_width(7)} {t_period(7)})
Rt7 t7_source t7 {t_ohms}
Ct7 t7 0 {t_load}
Vt8 t8_source 0 pulse({t_from(8)} {t_to(8)} {t_at(8)} 50p 50p {t_width(8)} {t_period(8)})
Rt8 t8_source t8 {t_ohms}
Ct8 t8 0 {t_load}
Vt9 t9_source 0 pulse({t_from(9)} {t_to(9)} {t_at(9)} 50p 50p {t_width(9)} {t_period(9)})
Rt9 t9_source t9 {t_ohms}
Ct9 t9 0 {t_load}
Vt10 t10_source 0 pulse({t_from(10)} {t_to(10)} {t_at(10)} 50p 50p {t_width(10)} {t_period(10)})
Rt10 t10_source t10 {t_ohms}
Ct10 t10 0 {t_load}
Vt11 t11_source 0 pulse({t_from(11)} {t_to(11)} {t_at(11)} 50p 50p {t_width(11)} {t_period(11)})
Rt11 t11_source t11 {t_ohms}
Ct11 t11 0 {t_load}
Vt12 t12_source 0 pulse({t_from(12)} {t_to(12)} {t_at(12)} 50p 50p {t_width(12)} {t_period(12)})
Rt12 t12_source t12 {t_ohms}
Ct12 t12 0 {t_load}
Vt13 t13_source 0 pulse({t_from(13)} {t_to(13)} {t_at(13)} 50p 50p {t_width(13)} {t_period(13)})
Rt13 t13_source t13 {t_ohms}
Ct13 t13 0 {t_load}
Vt14 t14_source 0 pulse({t_from(14)} {t_to(14)} {t_at(14)} 50p 50p {t_width(14)} {t_period(14)})
Rt14 t14_source t14 {t_ohms}
Ct14 t14 0 {t_load}
Vt15 t15_source 0 pulse({t_from(15)} {t_to(15)} {t_at(15)} 50p 50p {t_width(15)} {t_period(15)})
Rt15 t15_source t15 {t_ohms}
Ct15 t15 0 {t_load}
Vt16 t16_source 0 pulse({t_from(16)} {t_to(16)} {t_at(16)} 50p 50p {t_width(16)} {t_period(16)})
Rt16 t16_source t16 {t_ohms}
Ct16 t16 0 {t_load}
Vt17 t17_source 0 pulse({t_from(17)} {t_to(17)} {t_at(17)} 50p 50p {t_width(17)} {t_period(17)})
Rt17 t17_source t17 {t_ohms}
Ct17 t17 0 {t_load}
Vt18 t18_source 0 pulse({t_from(18)} {t_to(18)} {t_at(18)} 50p 50p {t_width(18)} {t_period(18)})
Rt18 t18_source t18 {t_ohms}
Ct18 t18 0 {t_load}
Vt19 t19_source 0 pulse({t_from(19)} {t_to(19)} {t_at(19)} 50p 50p {t_width(19)} {t_period(19)})
Rt19 t19_source t19 {t_ohms}
Ct19 t19 0 {t_load}
Vt20 t20_source 0 pulse({t_from(20)} {t_to(20)} {t_at(20)} 50p 50p {t_width(20)} {t_period(20)})
Rt20 t20_source t20 {t_ohms}
Ct20 t20 0 {t_load}
Vt21 t21_source 0 pulse({t_from(21)} {t_to(21)} {t_at(21)} 50p 50p {t_width(21)} {t_period(21)})
Rt21 t21_source t21 {t_ohms}
Ct21 t21 0 {t_load}
Vt22 t22_source 0 pulse({t_from(22)} {t_to(22)} {t_at(22)} 50p 50p {t_width(22)} {t_period(22)})
Rt22 t22_source t22 {t_ohms}
Ct22 t22 0 {t_load}
Vt23 t23_source 0 pulse({t_from(23)} {t_to(23)} {t_at(23)} 50p 50p {t_width(23)} {t_period(23)})
Rt23 t23_source t23 {t_ohms}
Ct23 t23 0 {t_load}
Vt24 t24_source 0 pulse({t_from(24)} {t_to(24)} {t_at(24)} 50p 50p {t_width(24)} {t_period(24)})
Rt24 t24_source t24 {t_ohms}
Ct24 t24 0 {t_load}
Vt25 t25_source 0 pulse({t_from(25)} {t_to(25)} {t_at(25)} 50p 50p {t_width(25)} {t_period(25)})
Rt25 t25_source t25 {t_ohms}
Ct25 t25 0 {t_load}
Vt26 t26_source 0 pulse({t_from(26)} {t_to(26)} {t_at(26)} 50p 50p {t_width(26)} {t_period(26)})
Rt26 t26_source t26 {t_ohms}
Ct26 t26 0 {t_load}
Vt27 t27_source 0 pulse({t_from(27)} {t_to(27)} {t_at(27)} 50p 50p {t_width(27)} {t_period(27)})
Rt27 t27_source t27 {t_ohms}
Ct27 t27 0 {t_load}
Vt28 t28_source 0 pulse({t_from(28)} {t_to(28)} {t_at(28)} 50p 50p {t_width(28)} {t_period(28)})
Rt28 t28_source t28 {t_ohms}
Ct28 t28 0 {t_load}
Vt29 t29_source 0 pulse({t_from(29)} {t_to(29)} {t_at(29)} 50p 50p {t_width(29)} {t_period(29)})
Rt29 t29_source t29 {t_ohms}
Ct29 t29 0 {t_load}
Vt30 t30_source 0 pulse({t_from(30)} {t_to(30)} {t_at(30)} 50p 50p {t_width(30)} {t_period(30)})
Rt30 t30_source t30 {t_ohms}
Ct30 t30 0 {t_load}
Vt31 t31_source 0 pulse({t_from(31)} {t_to(31)} {t_at(31)} 50p 50p {t_width(31)} {t_period(31)})
Rt31 t31_source t31 {t_ohms}
Ct31 t31 0 {t_load}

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
save v(clk) v(clk_buf) v(clk_late) v(t11) v(t16) v(t22) v(q4) v(q3) v(q2) v(q1) v(q0)
echo "period $&period" > timing.txt
echo "clk_delay $&clk_delay" >> timing.txt
echo "steps $&steps" >> timing.txt

* Lines 15 and 16 carry one and two ROM cells, lines 21 and 22 five and
* four, and lines 10 and 11 four and three.
foreach line 16 22 11
  alterparam line = $line

  * MID-SUPPLY
  * One conversion with the swept t held between the rails from the start,
  * which also gives the clock edges that place the sweep.
  alterparam sweep_high = $&half_vdd
  alterparam sweep_low = $&half_vdd
  reset
  let t_stop = clk_delay + period + 100p
  tran 5p $&t_stop
  meas tran late_at when v(clk_late)=half_vdd fall=1
  meas tran capture_at when v(clk_buf)=half_vdd rise=1
  wrdata mid_{$line}.txt v(clk) v(clk_buf) v(clk_late) v(t11) v(t16) v(t22) v(q4) v(q3) v(q2) v(q1) v(q0)

  * SWEEP
  * The first step falls 50 ps before clk_late and the last 200 ps after the
  * capture edge. Each pulse ends 200 ps after its own cycle's capture edge
  * at the earliest, so the swept t never rises again before the register
  * has taken the code.
  let late_delay = late_at - clk_delay
  let capture_delay = capture_at - clk_delay
  let sweep_start = late_delay - 50p
  let sweep_span = capture_delay + 200p - sweep_start
  let step = sweep_span/(steps - 1)
  let first = clk_delay + period + sweep_start - 25p
  let width = capture_delay + 200p - sweep_start - 50p
  alterparam sweep_high = $&full_vdd
  alterparam sweep_low = 0
  alterparam sweep_first = $&first
  alterparam sweep_width = $&width
  alterparam sweep_step = $&step
  reset
  let t_stop = clk_delay + (steps + 1)*period + 100p
  tran 5p $&t_stop
  wrdata sweep_{$line}.txt v(clk) v(clk_buf) v(clk_late) v(t11) v(t16) v(t22) v(q4) v(q3) v(q2) v(q1) v(q0)
  destroy all
end
.endc
.end
