.include ../spice/slice.spice
.include ../spice/comparator_row.spice
.include ../spice/comparator_array.spice
.include ../spice/line_decoder.spice
.include ../spice/gray_rom.spice
.include ../spice/calgray.spice
.include calgray_fixture.spice

.param clk_delay=1n pd_level=0
.param lsb=0.01875 warmup=3 samples=136

* INPUT RAMP
* a quarter LSB a sample, from an eighth of an LSB above vrefn - lsb
.param t_first={clk_delay+25p+warmup*period}
.param t_stop={t_first+(samples+1)*period}
.param slope={lsb/4/period}
.param v_first={1.0-lsb+lsb/8}
Vin vin_source 0 pwl(0 {v_first-slope*t_first} {t_stop} {v_first+slope*(t_stop-t_first)})

.csparam period={period}
.csparam t_first={t_first}
.csparam t_stop={t_stop}
.csparam samples={samples}

.options klu
.control
set num_threads=1
save v(vin) v(vrefp) v(vrefn) v(q4) v(q3) v(q2) v(q1) v(q0) v(clk)
tran 10p $&t_stop 0 50p
wrdata codes.txt v(vin) v(vrefp) v(vrefn) v(q4) v(q3) v(q2) v(q1) v(q0) v(clk)
echo "period $&period" > timing.txt
echo "t_first $&t_first" >> timing.txt
echo "samples $&samples" >> timing.txt
.endc
