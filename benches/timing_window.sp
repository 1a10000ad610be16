* Calgray decision timing against the falling edge of clk_late
.include ../spice/slice.spice
.include ../spice/comparator_row.spice
.include ../spice/comparator_array.spice
.include ../spice/line_decoder.spice
.include ../spice/gray_rom.spice
.include ../spice/calgray.spice
.include calgray_fixture.spice

.param period=2.5n clk_delay=1n pd_level=0
.param v_first=1.3 v_second=1.3 v_third=1.3

* INPUT
* Three conversions, each level set in the high half of clk before its
* sampling edge
.param t_second={clk_delay+period/2+100p} t_third={clk_delay+3*period/2+100p}
Vin_source vin_source 0 pwl(0 {v_first} {t_second} {v_first} {t_second+100p} {v_second}
+ {t_third} {v_second} {t_third+100p} {v_third})

.param t_pins={clk_delay-100p} t_stop={clk_delay+4*period}
.csparam t_pins={t_pins}
.csparam t_stop={t_stop}
.options klu

.control
set num_threads=1

* REFERENCES AT THE PINS
* The taps follow the pins, which sit below the sources by the ladder
* current in their 2 Ohm.
tran 5p $&t_pins
meas tran vrefp_pin find v(vrefp) at=$&t_pins
meas tran vrefn_pin find v(vrefn) at=$&t_pins
let lsb = (vrefp_pin - vrefn_pin)/32
let level_first = vrefn_pin + 0.25*lsb
let level_second = vrefn_pin + 16*lsb - 4m
let level_third = vrefn_pin + 31*lsb - 4m
alterparam v_first = $&level_first
alterparam v_second = $&level_second
alterparam v_third = $&level_third
reset

* CODE 0, THEN 4 MV BELOW TAPS 16 AND 31
save v(vin) v(vrefp) v(vrefn) v(q4) v(q3) v(q2) v(q1) v(q0) v(clk) v(xdut.clk_buf) v(xdut.clk_late)
+ v(xdut.t16) v(xdut.t31) v(xdut.xdecoder.xline31.select_n) v(xdut.wl31)
tran 5p $&t_stop
wrdata timing.txt v(vin) v(vrefp) v(vrefn) v(q4) v(q3) v(q2) v(q1) v(q0) v(clk) v(xdut.clk_buf) v(xdut.clk_late)
+ v(xdut.t16) v(xdut.t31) v(xdut.xdecoder.xline31.select_n) v(xdut.wl31)
.endc
.end
