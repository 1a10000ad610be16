* Calgray power-down current and wake-up
.include ../spice/slice.spice
.include ../spice/comparator_row.spice
.include ../spice/comparator_array.spice
.include ../spice/line_decoder.spice
.include ../spice/gray_rom.spice
.include ../spice/calgray.spice
.include calgray_fixture.spice

.param period=2.5n clk_delay=1n pd_level={vdd}
.param down_cycles=8 wake_cycles=20 lsb=0.01875

* INPUT
* DC in the middle of code 16
Vin vin_source 0 {1.3+lsb/2}

* POWER-DOWN TIMING
* pd falls 0.3 ns after clk rises, so the first conversion after power-down
* samples 0.95 ns after pd has fallen.
.param pd_fall={clk_delay+(down_cycles-1)*period+period/2+300p}
.param average_from={clk_delay+(down_cycles-5)*period}
.param average_to={average_from+4*period}
.param t_stop={pd_fall+(wake_cycles+1)*period}

.csparam period={period}
.csparam pd_fall={pd_fall}
.csparam average_from={average_from}
.csparam average_to={average_to}
.csparam t_stop={t_stop}
.csparam full_vdd={vdd}

.options klu

.control
set num_threads=1
save v(vin) v(vrefp) v(vrefn) v(q4) v(q3) v(q2) v(q1) v(q0) v(clk) v(pd)
+ vdd#branch vrefp_source#branch vrefn_source#branch

* The fixture holds pd at pd_level for the whole run, so its source is
* reshaped here to fall at pd_fall. pd is high at the operating point, which
* is the settled power-down state.
let pd_fall_end = pd_fall + 50p
alter @vpd[pwl] = [ 0 $&full_vdd $&pd_fall $&full_vdd $&pd_fall_end 0 ]
tran 10p $&t_stop 0 50p

* CURRENT IN POWER-DOWN
* Four whole clock cycles, the last ending 1.55 ns before pd falls
let supply_current = -vdd#branch
let reference_current = -vrefp_source#branch
meas tran supply_average avg supply_current from=$&average_from to=$&average_to
meas tran reference_average avg reference_current from=$&average_from to=$&average_to
let pd_supply_ua = supply_average*1e6
let pd_reference_ua = reference_average*1e6
echo "pd_supply_ua = $&pd_supply_ua"
echo "pd_reference_ua = $&pd_reference_ua"

wrdata codes.txt v(vin) v(vrefp) v(vrefn) v(q4) v(q3) v(q2) v(q1) v(q0) v(clk) v(pd)
echo "period $&period" > timing.txt
echo "pd_fall $&pd_fall" >> timing.txt
.endc
.end
