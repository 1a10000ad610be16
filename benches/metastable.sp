* Calgray metastability, input bisected at the trip point of comparator 16
.include ../spice/slice.spice
.include ../spice/comparator_row.spice
.include ../spice/comparator_array.spice
.include ../spice/line_decoder.spice
.include ../spice/gray_rom.spice
.include ../spice/calgray.spice
.include calgray_fixture.spice

.param period=2.5n clk_delay=1n pd_level=0
.param v_coarse=0 v_mid=0 v_fine=0

* INPUT
* Control values print with six digits only, so vin is 1.3 V plus three
* series parts on 0.1 mV, 10 nV and finer grids.
Vin_base vin_base 0 1.3
Vin_coarse vin_coarse vin_base {v_coarse}
Vin_mid vin_mid vin_coarse {v_mid}
Vin_fine vin_source vin_mid {v_fine}

* One conversion a step: clk falls at 1 ns and the registers take the code at
* 2.25 ns, so 3.4 ns covers the decision and the read-out.
.param t_stop=3.4n t_decided={clk_delay+period/2-30p}
.csparam t_stop={t_stop}
.csparam t_decided={t_decided}
.csparam half_vdd={vdd/2}
.options klu

.control
set num_threads=1
* The row is drawn, so the nets inside it carry its extraction's flat names
save v(vin) v(vrefp) v(vrefn) v(q4) v(q3) v(q2) v(q1) v(q0) v(clk)
+ v(xdut.clk_buf) v(xdut.clk_late) v(xdut.t16)
+ v(xdut.xarray.xrow4.xslice4_latp) v(xdut.xarray.xrow4.xslice4_latn)
+ v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5)
+ v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11)
+ v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.wl16) v(xdut.wl17)
+ v(xdut.wl18) v(xdut.wl19) v(xdut.wl20) v(xdut.wl21) v(xdut.wl22) v(xdut.wl23)
+ v(xdut.wl24) v(xdut.wl25) v(xdut.wl26) v(xdut.wl27) v(xdut.wl28) v(xdut.wl29)
+ v(xdut.wl30) v(xdut.wl31)

* BRACKET
* Half an LSB either side of tap 16, wider than a 3-sigma offset at any corner
let low = 1.3 - 0.009375
let high = 1.3 + 0.009375
let step = 0
let phase = 0
let centre = 0
let centre_high = 0
let side = 0
let reach = 0

* 17 steps at default tolerances and at most 13 at tight ones, which cost
* about four times as much. A latch 1 uV from its trip point decides 4 to 5
* regeneration time constants before clk_late falls, so the fresh bracket must
* shrink to tens of nanovolts before the latch is still unresolved there.
let last_step = 30
echo "step coarse mid fine decided phase" > steps.txt

* PHASES
* 0 bisects at default tolerances down to 1 uV. The switch to gear with tight
* tolerances can move the simulated trip point by more than that, so 1 retries
* the midpoint, 2 steps out from it by 1, 10 and 100 uV on the side its
* decision points to until the other decision appears, and 3 bisects the
* fresh bracket.
while step < last_step
  if phase = 0
    if step = 0
      let v_try = low
    else
      if step = 1
        let v_try = high
      else
        let v_try = (low + high)/2
      end
    end
    if high - low < 1e-6
      let phase = 1
      let centre = (low + high)/2
      option method=gear reltol=1e-7 abstol=1e-15 vntol=1e-12 chgtol=1e-18
    end
  end
  if phase = 1
    let v_try = centre
  end
  if phase = 2
    let v_try = centre + side*reach
  end
  if phase = 3
    let v_try = (low + high)/2
  end
  let offset = v_try - 1.3
  let part_coarse = floor(offset/1e-4)*1e-4
  let part_mid = floor((offset - part_coarse)/1e-8)*1e-8
  let part_fine = offset - part_coarse - part_mid
  alterparam v_coarse = $&part_coarse
  alterparam v_mid = $&part_mid
  alterparam v_fine = $&part_fine
  reset
  if phase = 0
    tran 5p $&t_stop
  else
    tran 1p $&t_stop
  end
  meas tran latp_end find v(xdut.xarray.xrow4.xslice4_latp) at=$&t_decided
  meas tran latn_end find v(xdut.xarray.xrow4.xslice4_latn) at=$&t_decided
  set step_name = "$&step"
  wrdata step_{$step_name}.txt v(vin) v(vrefp) v(vrefn) v(q4) v(q3) v(q2) v(q1) v(q0)
  + v(clk) v(xdut.clk_buf) v(xdut.clk_late) v(xdut.t16)
  + v(xdut.xarray.xrow4.xslice4_latp) v(xdut.xarray.xrow4.xslice4_latn)
  + v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5)
  + v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11)
  + v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.wl16) v(xdut.wl17)
  + v(xdut.wl18) v(xdut.wl19) v(xdut.wl20) v(xdut.wl21) v(xdut.wl22) v(xdut.wl23)
  + v(xdut.wl24) v(xdut.wl25) v(xdut.wl26) v(xdut.wl27) v(xdut.wl28) v(xdut.wl29)
  + v(xdut.wl30) v(xdut.wl31)

  * The decision is the sign of the latch at the end of the decision phase.
  * At ss_m20C_1v71 a latch that resolves near clk_late pulls t16 through
  * mid-supply just at that instant, so t16 itself would misread it.
  let decided_high = latp_end gt latn_end
  echo "$&step $&part_coarse $&part_mid $&part_fine $&decided_high $&phase" >> steps.txt
  if step = 1
    if decided_high eq $low_end_decision
      echo "bracket ends decide the same way, so the trip point of comparator 16 is outside it"
      let const.step = last_step
    end
  end
  if step = 0
    set low_end_decision = "$&decided_high"
  end
  if step > 1
    if decided_high
      let const.high = v_try
    else
      let const.low = v_try
    end
  end

  * Deep enough once the latch split at the falling edge of clk_late is
  * below 20 mV, a tenth of the unresolved limit, and the fresh bracket is
  * under 2 uV, so that both of its ends lie within 1 uV of its midpoint.
  meas tran late_edge when v(xdut.clk_late)=half_vdd fall=1
  meas tran latp_late find v(xdut.xarray.xrow4.xslice4_latp) at=$&late_edge
  meas tran latn_late find v(xdut.xarray.xrow4.xslice4_latn) at=$&late_edge
  let split_late = abs(latp_late - latn_late)
  if phase = 3
    if split_late < 0.02
      if high - low < 2e-6
        let const.step = last_step
      end
    end
  end
  if phase = 2
    if decided_high eq centre_high
      let const.reach = 10*reach
      if reach > 2e-4
        echo "no fresh bracket within 100 uV of the midpoint after the switch to tight tolerances"
        let const.step = last_step
      end
    else
      let const.phase = 3
    end
  end
  if phase = 1
    let const.centre_high = decided_high
    let const.side = 1 - 2*decided_high
    let const.reach = 1e-6
    let const.phase = 2
  end
  destroy all
  let step = step + 1
end
.endc
.end
