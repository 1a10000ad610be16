.subckt line_decoder t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 clk_buf clk_late wl0 wl1 wl2 wl3 wl4 wl5
+ wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23
+ wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 vdd vss

* LINE DRIVERS
xline0 vdd vdd t1 clk_buf clk_late wl0 vdd vss line_driver
xline1 vdd t1 t2 clk_buf clk_late wl1 vdd vss line_driver
xline2 t1 t2 t3 clk_buf clk_late wl2 vdd vss line_driver
xline3 t2 t3 t4 clk_buf clk_late wl3 vdd vss line_driver
xline4 t3 t4 t5 clk_buf clk_late wl4 vdd vss line_driver
xline5 t4 t5 t6 clk_buf clk_late wl5 vdd vss line_driver
xline6 t5 t6 t7 clk_buf clk_late wl6 vdd vss line_driver
xline7 t6 t7 t8 clk_buf clk_late wl7 vdd vss line_driver
xline8 t7 t8 t9 clk_buf clk_late wl8 vdd vss line_driver
xline9 t8 t9 t10 clk_buf clk_late wl9 vdd vss line_driver
xline10 t9 t10 t11 clk_buf clk_late wl10 vdd vss line_driver
xline11 t10 t11 t12 clk_buf clk_late wl11 vdd vss line_driver
xline12 t11 t12 t13 clk_buf clk_late wl12 vdd vss line_driver
xline13 t12 t13 t14 clk_buf clk_late wl13 vdd vss line_driver
xline14 t13 t14 t15 clk_buf clk_late wl14 vdd vss line_driver
xline15 t14 t15 t16 clk_buf clk_late wl15 vdd vss line_driver
xline16 t15 t16 t17 clk_buf clk_late wl16 vdd vss line_driver
xline17 t16 t17 t18 clk_buf clk_late wl17 vdd vss line_driver
xline18 t17 t18 t19 clk_buf clk_late wl18 vdd vss line_driver
xline19 t18 t19 t20 clk_buf clk_late wl19 vdd vss line_driver
xline20 t19 t20 t21 clk_buf clk_late wl20 vdd vss line_driver
xline21 t20 t21 t22 clk_buf clk_late wl21 vdd vss line_driver
xline22 t21 t22 t23 clk_buf clk_late wl22 vdd vss line_driver
xline23 t22 t23 t24 clk_buf clk_late wl23 vdd vss line_driver
xline24 t23 t24 t25 clk_buf clk_late wl24 vdd vss line_driver
xline25 t24 t25 t26 clk_buf clk_late wl25 vdd vss line_driver
xline26 t25 t26 t27 clk_buf clk_late wl26 vdd vss line_driver
xline27 t26 t27 t28 clk_buf clk_late wl27 vdd vss line_driver
xline28 t27 t28 t29 clk_buf clk_late wl28 vdd vss line_driver
xline29 t28 t29 t30 clk_buf clk_late wl29 vdd vss line_driver
xline30 t29 t30 t31 clk_buf clk_late wl30 vdd vss line_driver
xline31 t30 t31 vss clk_buf clk_late wl31 vdd vss line_driver

* CLOCK SPINES
cwire_clk_buf clk_buf vss 40f
cwire_clk_late clk_late vss 40f

* T LINES
cwire_t1 t1 vss 10f
cwire_t2 t2 vss 10f
cwire_t3 t3 vss 10f
cwire_t4 t4 vss 10f
cwire_t5 t5 vss 10f
cwire_t6 t6 vss 10f
cwire_t7 t7 vss 10f
cwire_t8 t8 vss 10f
cwire_t9 t9 vss 10f
cwire_t10 t10 vss 10f
cwire_t11 t11 vss 10f
cwire_t12 t12 vss 10f
cwire_t13 t13 vss 10f
cwire_t14 t14 vss 10f
cwire_t15 t15 vss 10f
cwire_t16 t16 vss 10f
cwire_t17 t17 vss 10f
cwire_t18 t18 vss 10f
cwire_t19 t19 vss 10f
cwire_t20 t20 vss 10f
cwire_t21 t21 vss 10f
cwire_t22 t22 vss 10f
cwire_t23 t23 vss 10f
cwire_t24 t24 vss 10f
cwire_t25 t25 vss 10f
cwire_t26 t26 vss 10f
cwire_t27 t27 vss 10f
cwire_t28 t28 vss 10f
cwire_t29 t29 vss 10f
cwire_t30 t30 vss 10f
cwire_t31 t31 vss 10f

* WORD LINES
cwire_wl0 wl0 vss 8f
cwire_wl1 wl1 vss 8f
cwire_wl2 wl2 vss 8f
cwire_wl3 wl3 vss 8f
cwire_wl4 wl4 vss 8f
cwire_wl5 wl5 vss 8f
cwire_wl6 wl6 vss 8f
cwire_wl7 wl7 vss 8f
cwire_wl8 wl8 vss 8f
cwire_wl9 wl9 vss 8f
cwire_wl10 wl10 vss 8f
cwire_wl11 wl11 vss 8f
cwire_wl12 wl12 vss 8f
cwire_wl13 wl13 vss 8f
cwire_wl14 wl14 vss 8f
cwire_wl15 wl15 vss 8f
cwire_wl16 wl16 vss 8f
cwire_wl17 wl17 vss 8f
cwire_wl18 wl18 vss 8f
cwire_wl19 wl19 vss 8f
cwire_wl20 wl20 vss 8f
cwire_wl21 wl21 vss 8f
cwire_wl22 wl22 vss 8f
cwire_wl23 wl23 vss 8f
cwire_wl24 wl24 vss 8f
cwire_wl25 wl25 vss 8f
cwire_wl26 wl26 vss 8f
cwire_wl27 wl27 vss 8f
cwire_wl28 wl28 vss 8f
cwire_wl29 wl29 vss 8f
cwire_wl30 wl30 vss 8f
cwire_wl31 wl31 vss 8f
.ends
