model_top: X gains, ramp capacitance and comparator delay of the analog top
* ------------------------------------------------------------------------------
* model_top.sp  block figures of the analog top for the model
* ------------------------------------------------------------------------------
.include cells/pyramp_adc.spice
.include cells/ramp_source.spice
.include cells/boost_amp.spice
.include cells/sampler.spice
.include cells/ref_divider.spice
.include cells/rail_divider.spice
.include cells/comparator.spice

.param vin_level = 0.30
.param ped_on    = 1

* ------------------------------------------------------------------------------
* Supplies, reference and input
* ------------------------------------------------------------------------------
vdda     vdda     0        {vdd}
vref     vref_src 0        {vref}
rvref    vref_src vref     10
ibias    ibias    0        {ibias}
rbias    ibias    0        100meg
vin      vin_src  0        {vin_level}
rvin     vin_src  vin      10k
vin33    vin33    0        3.3

* ------------------------------------------------------------------------------
* One frame, 10 ns periods and 200 ps edges
* ------------------------------------------------------------------------------
* Trim 72 throughout. The frame of the controller from period 80 on: X
* released, input gate open, C_s to V015 with the pedestal, ramp released.
vrst_x   rst_x    0  pwl(0 {vdd} 800n {vdd} 800.2n 0)
vsel_in  sel_in   0  pwl(0 {vdd} 810n {vdd} 810.2n 0)
vsel_lo  sel_lo   0  pwl(0 0     820n 0     820.2n {vdd})
vped     ped      0  pwl(0 0     820n 0     820.2n {vdd*ped_on})
vsel_hi  sel_hi   0  0
vrst_rp  rst_ramp 0  pwl(0 {vdd} 840n {vdd} 840.2n 0)
vtrim0   trim0    0  0
vtrim1   trim1    0  0
vtrim2   trim2    0  0
vtrim3   trim3    0  {vdd}
vtrim4   trim4    0  0
vtrim5   trim5    0  0
vtrim6   trim6    0  {vdd}

xadc     vdda 0 vin vin33 vref ibias sel_in sel_lo sel_hi 0 rst_x rst_ramp ped
+        trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 0 0 0 comp pyramp_adc
ccomp    comp     0  5f

.option reltol=1e-4

.control
save v(xadc.x) v(xadc.vb) v(xadc.ramp) v(xadc.v015) v(vref) v(comp) v(vdda)
set failed = 0

* ------------------------------------------------------------------------------
* Levels
* ------------------------------------------------------------------------------
* X and RAMP 200 ns after the ramp is released, when V015 has recovered from
* the charge of C_s (about 20 of its time constants), then X crossing VB and
* the comparator output crossing mid-supply. Until V015 has settled it pulls
* X and, through C_c, RAMP. The model is fitted to 0.15, 0.30, 0.60, 0.90 and
* 1.05 V only, and the trip times of 0.45 and 0.75 V test it.
let release = 840n
let anchor_delay = 1040n - release
echo "release = $&release"
echo "anchor_delay = $&anchor_delay"
let absent = -99
let index = 0
foreach level 0.15 0.30 0.45 0.60 0.75 0.90 1.05
  alterparam vin_level = $level
  alterparam ped_on = 1
  reset
  tran 1n 16u 0 2n
  let half = v(vdda)[0]/2
  let x_start = absent
  let vb_start = absent
  let ramp_start = absent
  let v015 = absent
  let vref_pin = absent
  let cross = -1
  let ramp_cross = absent
  let trip = -1
  meas tran x_start find v(xadc.x) at=1040n
  meas tran vb_start find v(xadc.vb) at=1040n
  meas tran ramp_start find v(xadc.ramp) at=1040n
  meas tran v015 find v(xadc.v015) at=799n
  meas tran vref_pin find v(vref) at=799n
  meas tran cross when v(xadc.x)=v(xadc.vb) rise=1 td=841n
  if cross > 0
    meas tran ramp_cross find v(xadc.ramp) at=cross
    meas tran trip when v(comp)=$&half rise=1 td=$&cross
  end
  let found = (x_start gt absent)*(vb_start gt absent)*(ramp_start gt absent)*(v015 gt absent)
  let found = found*(vref_pin gt absent)*(ramp_cross gt absent)
  if found = 0
    echo "error: a level of the $level V frame was not measured"
    set failed = 1
  end
  if trip > cross
    let start = x_start - vb_start
    let delay = trip - cross
    echo "x_start_$&index = $&start"
    echo "ramp_start_$&index = $&ramp_start"
    echo "ramp_cross_$&index = $&ramp_cross"
    echo "delay_$&index = $&delay"
    let trip_$&index = trip
    print trip_$&index
    echo "level_$&index = $level"
  else
    echo "error: no comparator trip at vin = $level V"
    set failed = 1
  end

  * Ramp capacitance from the time between 0.3 and 0.6 V on the 0.90 V frame
  if $level = 0.90
    let t_low = -1
    let t_high = -1
    meas tran t_low when v(xadc.ramp)=0.3 rise=1 td=841n
    meas tran t_high when v(xadc.ramp)=0.6 rise=1 td=841n
    if t_high > t_low
      let ramp_time = t_high - t_low
      echo "ramp_time_030_060 = $&ramp_time"
    else
      echo "error: ramp did not pass 0.3 and 0.6 V"
      set failed = 1
    end
    echo "v015 = $&v015"
    echo "vref_pin = $&vref_pin"
  end

  * RAMP's crossings on the 1.05 V frame, whose trip comes after 0.9 V. Once
  * the comparator has switched, its kick reaches RAMP through C_c and moves
  * later crossings by 1 to 2 ns, which no trip sees.
  if $level = 1.05
    let previous = 841n
    foreach millivolts 200 300 400 500 600 700 800 900
      let volts = $millivolts/1000
      let t_cross = -1
      meas tran t_cross when v(xadc.ramp)=$&volts rise=1 td=841n
      if t_cross > previous
        let ramp_at_$millivolts = t_cross
        print ramp_at_$millivolts
        let previous = t_cross
      else
        echo "error: the ramp did not pass $millivolts mV after its last crossing"
        set failed = 1
      end
    end
  end

  * RAMP from the anchor on the 0.30 V frame, whose X stays near VB, and
  * RAMP and X on the 1.05 V frame, whose X starts 0.4 V below it. Samples
  * are 50 ns apart to 1 us after the release and 250 ns apart to 12 us;
  * those after the frame's trip are printed too and left out by the model.
  let sampled = 0
  if $level = 0.30
    let sampled = 1
  end
  if $level = 1.05
    let sampled = 1
  end
  if sampled = 1
    let nanoseconds = 200
    while nanoseconds le 12000
      let at_time = release + nanoseconds*1n
      let ramp_sample = absent
      let x_sample = absent
      let vb_sample = absent
      meas tran ramp_sample find v(xadc.ramp) at=$&at_time
      meas tran x_sample find v(xadc.x) at=$&at_time
      meas tran vb_sample find v(xadc.vb) at=$&at_time
      if (ramp_sample gt absent)*(x_sample gt absent)*(vb_sample gt absent) = 0
        echo "error: RAMP or X was not sampled at $&nanoseconds ns on the $level V frame"
        set failed = 1
      end
      if $level = 0.30
        let ramp_030_$&nanoseconds = ramp_sample
        print ramp_030_$&nanoseconds
      else
        let ramp_105_$&nanoseconds = ramp_sample
        let x_105_$&nanoseconds = x_sample - vb_sample
        print ramp_105_$&nanoseconds
        print x_105_$&nanoseconds
      end
      if nanoseconds lt 1000
        let nanoseconds = nanoseconds + 50
      else
        let nanoseconds = nanoseconds + 250
      end
    end
  end
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Anchors between the levels
* ------------------------------------------------------------------------------
* RAMP at the anchor bows with the input, because the kick of C_s's charge
* on V015 and its recovery are not linear in it. Short frames every 50 mV
* between the levels above, the check levels left out, give the model its
* anchors.
foreach millivolts 200 250 350 400 500 550 650 700 800 850 950 1000
  let volts = $millivolts/1000
  alterparam vin_level = $&volts
  alterparam ped_on = 1
  reset
  tran 1n 1050n 0 2n
  let ramp_start = absent
  meas tran ramp_start find v(xadc.ramp) at=1040n
  if ramp_start gt absent
    let anchor_$millivolts = ramp_start
    print anchor_$millivolts
  else
    echo "error: RAMP was not measured at the anchor of the $millivolts mV frame"
    set failed = 1
  end
end

* ------------------------------------------------------------------------------
* Pedestal
* ------------------------------------------------------------------------------
* The 0.90 V frame again with PED held low, for the pedestal's share of X
alterparam vin_level = 0.90
alterparam ped_on = 0
reset
tran 1n 1050n 0 2n
let x_start = absent
let vb_start = absent
meas tran x_start find v(xadc.x) at=1040n
meas tran vb_start find v(xadc.vb) at=1040n
if (x_start gt absent)*(vb_start gt absent) = 1
  let start = x_start - vb_start
  echo "x_start_no_pedestal = $&start"
else
  echo "error: X was not measured on the frame without the pedestal"
end
.endc
.end
