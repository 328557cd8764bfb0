sampler_settle: X reset and C_s sampling after a frame of another source
* ------------------------------------------------------------------------------
* sampler_settle.sp  X and C_s settling and VIN leg leakage
* ------------------------------------------------------------------------------
.include cells/boost_amp.spice
.include cells/ramp_source.spice
.include cells/ref_divider.spice
.include cells/rail_divider.spice
.include cells/sampler.spice
.include cells/comparator.spice

* ------------------------------------------------------------------------------
* Frame sequence
* ------------------------------------------------------------------------------
* Five 12 us frames. Pattern 0 is V015, VREF, VIN, V015, VIN and pattern 1 is
* VREF, V015, VIN, VREF, VIN, so that every run has VIN after both references.
* The last run goes on with a V015 frame and a VIN33 frame, whose sample phase
* is 300 periods: X is released at period 300, the hv gate closes at 301 and
* the pedestal switches at 302.
.param vin_level  = 0.15
.param pattern    = 0
.param frame      = 12u
.param rail_level = 3.5

.param lo1 = {1 - pattern}   hi1 = {pattern}
.param lo2 = {pattern}       hi2 = {1 - pattern}
.param lo4 = {1 - pattern}   hi4 = {pattern}

* Ramp reset 100 ns after the nominal trip at 88 mV/us, as the controller does
* on the comparator. The ramp runs faster at trim 127, so it is reset a little
* after its own trip, at the latest about 1.2 V.
.param slope = 88e3
.param v015_nominal = {vref/7}
.param ramp_on = 840n
.param trip1 = {ramp_on + 100n + (lo1*v015_nominal + hi1*vref - 0.75*v015_nominal)/slope}
.param trip2 = {ramp_on + 100n + (lo2*v015_nominal + hi2*vref - 0.75*v015_nominal)/slope}
.param trip3 = {ramp_on + 100n + (vin_level - 0.75*v015_nominal)/slope}
.param trip4 = {ramp_on + 100n + (lo4*v015_nominal + hi4*vref - 0.75*v015_nominal)/slope}
.param trip6 = {ramp_on + 100n + 0.25*v015_nominal/slope}

.param t2 = {frame}   t3 = {2*frame}   t4 = {3*frame}   t5 = {4*frame}
.param t6 = {5*frame} t7 = {6*frame}

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdda    vdda     0     {vdd}
vref    vref_src 0     {vref}
rref    vref_src vref  10
vin     vin_src  0     {vin_level}
rin     vin_src  vin   10k
* VIN33 through 100 Ohm, the largest rail source resistance allowed
vrail   rail_src 0     {rail_level}
rrail   rail_src vin33 100
ibias   ibias    0     {ibias}
rbias   ibias    0     100meg

* ------------------------------------------------------------------------------
* Frame controls, 10 ns periods and 200 ps edges
* ------------------------------------------------------------------------------
vrst_x  rst_x_drv   0  pwl(0 {vdd}  800n {vdd}  800.2n 0
+  {t2} 0  {t2 + 0.2n} {vdd}  {t2 + 800n} {vdd}   {t2 + 800.2n} 0
+  {t3} 0  {t3 + 0.2n} {vdd}  {t3 + 800n} {vdd}   {t3 + 800.2n} 0
+  {t4} 0  {t4 + 0.2n} {vdd}  {t4 + 800n} {vdd}   {t4 + 800.2n} 0
+  {t5} 0  {t5 + 0.2n} {vdd}  {t5 + 800n} {vdd}   {t5 + 800.2n} 0
+  {t6} 0  {t6 + 0.2n} {vdd}  {t6 + 800n} {vdd}   {t6 + 800.2n} 0
+  {t7} 0  {t7 + 0.2n} {vdd}  {t7 + 3000n} {vdd}  {t7 + 3000.2n} 0)

vped    ped_drv     0  pwl(0 0  820n 0  820.2n {vdd}
+  {t2} {vdd}  {t2 + 0.2n} 0  {t2 + 820n} 0   {t2 + 820.2n} {vdd}
+  {t3} {vdd}  {t3 + 0.2n} 0  {t3 + 820n} 0   {t3 + 820.2n} {vdd}
+  {t4} {vdd}  {t4 + 0.2n} 0  {t4 + 820n} 0   {t4 + 820.2n} {vdd}
+  {t5} {vdd}  {t5 + 0.2n} 0  {t5 + 820n} 0   {t5 + 820.2n} {vdd}
+  {t6} {vdd}  {t6 + 0.2n} 0  {t6 + 820n} 0   {t6 + 820.2n} {vdd}
+  {t7} {vdd}  {t7 + 0.2n} 0  {t7 + 3020n} 0  {t7 + 3020.2n} {vdd})

vsel_lo sel_lo_drv  0  pwl(0 {lo1*vdd}
+  810n {lo1*vdd}  810.2n 0  820n 0  820.2n {vdd}
+  {t2} {vdd}  {t2 + 0.2n} {lo2*vdd}  {t2 + 810n} {lo2*vdd}  {t2 + 810.2n} 0  {t2 + 820n} 0  {t2 + 820.2n} {vdd}
+  {t3} {vdd}  {t3 + 0.2n} 0          {t3 + 820n} 0                                     {t3 + 820.2n} {vdd}
+  {t4} {vdd}  {t4 + 0.2n} {lo4*vdd}  {t4 + 810n} {lo4*vdd}  {t4 + 810.2n} 0  {t4 + 820n} 0  {t4 + 820.2n} {vdd}
+  {t5} {vdd}  {t5 + 0.2n} 0          {t5 + 820n} 0                                     {t5 + 820.2n} {vdd}
+  {t6} {vdd}  {t6 + 0.2n} {vdd}      {t6 + 810n} {vdd}      {t6 + 810.2n} 0  {t6 + 820n} 0  {t6 + 820.2n} {vdd}
+  {t7} {vdd}  {t7 + 0.2n} 0          {t7 + 3020n} 0                                    {t7 + 3020.2n} {vdd})

vsel_hi sel_hi_drv  0  pwl(0 {hi1*vdd}
+  810n {hi1*vdd}  810.2n 0
+  {t2} 0  {t2 + 0.2n} {hi2*vdd}  {t2 + 810n} {hi2*vdd}  {t2 + 810.2n} 0
+  {t4} 0  {t4 + 0.2n} {hi4*vdd}  {t4 + 810n} {hi4*vdd}  {t4 + 810.2n} 0)

vsel_in sel_in_drv  0  pwl(0 0
+  {t3} 0  {t3 + 0.2n} {vdd}  {t3 + 810n} {vdd}  {t3 + 810.2n} 0
+  {t5} 0  {t5 + 0.2n} {vdd}  {t5 + 810n} {vdd}  {t5 + 810.2n} 0)

vsel_hv sel_hv_drv  0  pwl(0 0
+  {t7} 0  {t7 + 0.2n} {vdd}  {t7 + 3010n} {vdd}  {t7 + 3010.2n} 0)

vrst_rp rst_ramp_drv 0 pwl(0 {vdd}
+  {ramp_on} {vdd}       {ramp_on + 0.2n} 0       {trip1} 0       {trip1 + 0.2n} {vdd}
+  {t2 + ramp_on} {vdd}  {t2 + ramp_on + 0.2n} 0  {t2 + trip2} 0  {t2 + trip2 + 0.2n} {vdd}
+  {t3 + ramp_on} {vdd}  {t3 + ramp_on + 0.2n} 0  {t3 + trip3} 0  {t3 + trip3 + 0.2n} {vdd}
+  {t4 + ramp_on} {vdd}  {t4 + ramp_on + 0.2n} 0  {t4 + trip4} 0  {t4 + trip4 + 0.2n} {vdd}
+  {t5 + ramp_on} {vdd}  {t5 + ramp_on + 0.2n} 0  {t5 + trip3} 0  {t5 + trip3 + 0.2n} {vdd}
+  {t6 + ramp_on} {vdd}  {t6 + ramp_on + 0.2n} 0  {t6 + trip6} 0  {t6 + trip6 + 0.2n} {vdd})

* Controller output resistance
rrst_x  rst_x_drv    rst_x    1k
rped    ped_drv      ped      1k
rsel_lo sel_lo_drv   sel_lo   1k
rsel_hi sel_hi_drv   sel_hi   1k
rsel_in sel_in_drv   sel_in   1k
rsel_hv sel_hv_drv   sel_hv   1k
rrst_rp rst_ramp_drv rst_ramp 1k

* ------------------------------------------------------------------------------
* Ramp source and C_ramp as in the top
* ------------------------------------------------------------------------------
* Trim 127, the fastest ramp, so that 1.05 V trips inside the frame at every
* corner. The ramp source also biases the comparator through IBCMP.
rtrim0  vdda     trim0  1k
rtrim1  vdda     trim1  1k
rtrim2  vdda     trim2  1k
rtrim3  vdda     trim3  1k
rtrim4  vdda     trim4  1k
rtrim5  vdda     trim5  1k
rtrim6  vdda     trim6  1k
xramp   vdda 0 ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 0 0 0 rst_ramp ramp
+       gate gate ib ramp_source
xcramp1 ramp     0     sky130_fd_pr__cap_mim_m3_1 w=36.25 l=36.25
xcramp2 ramp     0     sky130_fd_pr__cap_mim_m3_1 w=36.25 l=36.25
xcramp3 ramp     0     sky130_fd_pr__cap_mim_m3_1 w=36.25 l=36.25
xcramp4 ramp     0     sky130_fd_pr__cap_mim_m3_1 w=36.25 l=36.25

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xdiv    vref 0 v015 vb ref_divider
xrail   vin33 0 v33t rail_divider
xs      vdda 0 vin v015 vref v33t vb ramp x sel_in sel_lo sel_hi sel_hv rst_x ped
+       sampler
* The tap as the divider gives it with nothing on it, for the hv frame
xrefrail vin33 0 v33t_free rail_divider
xc      vdda 0 x vb ib out comparator
* The top's 10 fF wire estimate on COMP and 5 fF for the controller's input,
* the flow's buf_4 on the pin (2.4 fF in the kit's Liberty) and its wire
cout    out  0 15f

* Tight tolerances, because X is read in microvolts and reltol=1e-5 leaves
* about 3 uV of solver noise on it
.option reltol=1e-6 vntol=1e-8 abstol=1e-15

.control
save v(x) v(vb) v(xs.bottom) v(v015) v(vref) v(vin_src) v(v33t_free) vin#branch

set failed = 0
let x_worst    = 0
let cs_worst   = 0
let leak_worst = 0
let charge_worst = 0
let hv_worst   = -1

* X gain C_s / C_total of the top. It only scales the plate's small move
* after X's release, so the design value serves.
let g_s = 0.43
let frame = 12e-6

* Pattern 0 for the two low levels, pattern 1 for the two high ones. The
* last run adds the V015 and VIN33 frames.
foreach level 0.15 0.60 0.90 1.05
  if $level < 0.7
    set pattern = 0
  else
    set pattern = 1
  end
  if $level > 1
    let last_frame = 7
    set stop = 75.03u
  else
    let last_frame = 5
    set stop = 48.83u
  end
  alterparam vin_level = $level
  alterparam pattern = $pattern
  reset
  tran 1n $stop 0 2n
  let plate_to_rail = v(xs.bottom) - v(v33t_free)

  let frame_index = 2
  while frame_index <= last_frame
    let start = (frame_index - 1)*frame
    let release = 800e-9
    if frame_index = 7
      let release = 3000e-9
    end

    * X and the C_s bottom plate just before RST_X falls, where the charge on
    * X is frozen, X again half a period after the input gate has closed for
    * the charge that the release left on it, and the VIN current after the
    * edge currents of the frame start have decayed. Between the gate closing
    * and the pedestal the plate floats, so what X holds then is the release's
    * charge and the plate's move through C_s.
    let x_time = start + release
    let cs_time = start + release - 0.1n
    let charge_time = start + release + 15n
    let leak_from = start + 400n
    let leak_to = start + release - 10n

    * Selected source, 0 for V015, 1 for VREF, 2 for VIN, 3 for VIN33
    if frame_index = 3 or frame_index = 5
      let kind = 2
    else
      if (frame_index = 2 and $pattern = 0) or (frame_index = 4 and $pattern = 1)
        let kind = 1
      else
        let kind = 0
      end
    end
    if frame_index = 7
      let kind = 3
    end

    let x_error = -1
    let cs_error = -1
    let x_charge = -1
    let x_at = -1e3
    let vb_at = -1e3
    let bottom_at = -1e3
    let source_at = -1e3
    meas tran x_at find v(x) at=$&x_time
    meas tran vb_at find v(vb) at=$&x_time
    meas tran bottom_at find v(xs.bottom) at=$&cs_time
    let x_late = -1e3
    let bottom_late = -1e3
    meas tran x_late find v(x) at=$&charge_time
    meas tran bottom_late find v(xs.bottom) at=$&charge_time
    * VIN is taken ahead of its 10 kOhm. VREF is taken at the pin, because
    * the divider's 10 uA drops 0.1 mV across its 10 Ohm for every tap alike.
    * VIN33 is taken from a second rail divider on the same pin.
    if kind = 0
      meas tran source_at find v(v015) at=$&cs_time
    end
    if kind = 1
      meas tran source_at find v(vref) at=$&cs_time
    end
    if kind = 2
      meas tran source_at find v(vin_src) at=$&cs_time
    end
    if kind = 3
      meas tran source_at find v(v33t_free) at=$&cs_time
      let hv_at = -1e3
      meas tran hv_at find plate_to_rail at=$&cs_time
    end

    if x_at > -1e2 and vb_at > -1e2
      let x_error = abs(x_at - vb_at)*1e6
      if x_error > x_worst
        let x_worst = x_error
      end
    else
      echo "error: no X reading in frame $&frame_index of vin $level"
      set failed = 1
    end

    if bottom_at > -1e2 and source_at > -1e2
      let cs_error = abs(bottom_at - source_at)*1e6
      if kind = 3
        * Read as one difference, because a measure keeps seven digits, which
        * is 1 uV at the tap
        if hv_at > -1e2
          let cs_error = abs(hv_at)*1e6
          let hv_worst = cs_error
        end
      else
        if cs_error > cs_worst
          let cs_worst = cs_error
        end
      end
    else
      echo "error: no C_s reading in frame $&frame_index of vin $level"
      set failed = 1
    end

    if x_late > -1e2 and vb_at > -1e2 and bottom_late > -1e2 and bottom_at > -1e2
      let x_charge = abs(x_late - vb_at - g_s*(bottom_late - bottom_at))*1e6
      if x_charge > charge_worst
        let charge_worst = x_charge
      end
    else
      echo "error: no X reading after the release in frame $&frame_index of vin $level"
      set failed = 1
    end

    * VIN leg off in the other frames
    if kind <> 2
      let leak = -1e3
      meas tran leak avg i(vin) from=$&leak_from to=$&leak_to
      if leak > -1e2
        let leak_na = abs(leak)*1e9
        if leak_na > leak_worst
          let leak_worst = leak_na
        end
      else
        echo "error: no VIN current reading in frame $&frame_index of vin $level"
        set failed = 1
      end
    end

    echo "vin $level frame $&frame_index source $&kind: X $&x_error uV, C_s $&cs_error uV, charge $&x_charge uV"
    let frame_index = frame_index + 1
  end
end

if hv_worst < 0
  echo "error: no C_s reading in the VIN33 frame"
  set failed = 1
end

if $failed = 0
  echo "x_residue_uv = $&x_worst"
  echo "cs_error_uv = $&cs_worst"
  echo "x_charge_uv = $&charge_worst"
  echo "vin_leak_na = $&leak_worst"
  echo "hv_settle_uv = $&hv_worst"
end
.endc
.end
