comp_delay: comparator delay through the X network at the ramp slope
* ------------------------------------------------------------------------------
* comp_delay.sp  comparator delay across the input range
* ------------------------------------------------------------------------------
.include cells/boost_amp.spice
.include cells/ramp_source.spice
.include cells/ref_divider.spice
.include cells/sampler.spice
.include cells/comparator.spice

.param vin_level = 0.15

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdda    vdda     0     {vdd}
vref    vref_src 0     {vref}
rref    vref_src vref  10
vin     vin_src  0     {vin_level}
rin     vin_src  vin   10k
ibias   ibias    0     {ibias}
rbias   ibias    0     100meg

* ------------------------------------------------------------------------------
* Frame controls, 10 ns periods and 200 ps edges
* ------------------------------------------------------------------------------
vrst_x  rst_x    0  pwl(0 {vdd} 800n {vdd} 800.2n 0)
vsel_in sel_in   0  pwl(0 {vdd} 810n {vdd} 810.2n 0)
vsel_lo sel_lo   0  pwl(0 0     820n 0     820.2n {vdd})
vped    ped      0  pwl(0 0     820n 0     820.2n {vdd})
vsel_hi sel_hi   0  0
vsel_hv sel_hv   0  0
vrst_rp rst_ramp 0  pwl(0 {vdd} 840n {vdd} 840.2n 0)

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
* No rail on this bench: VIN33 is taken as grounded on an unused input, so
* V33T sits on VSSA
xs      vdda 0 vin v015 vref 0 vb ramp x sel_in sel_lo sel_hi sel_hv rst_x ped
+       sampler
xc      vdda 0 x vb ib out comparator
* The top's 10 fF wire estimate on COMP and 5 fF for the controller's input,
* the flow's buf_4 on the pin (2.4 fF in the kit's Liberty) and its wire
cout    out  0 15f

.option reltol=1e-4

.control
save v(x) v(vb) v(out) v(ramp) v(vdda)
set failed = 0
set delay_max = -1
set delay_min = 1e9

foreach level 0.15 0.30 0.60 0.90 1.05
  alterparam vin_level = $level
  reset
  tran 1n 12.5u 0 2n

  * X rising through VB after the ramp starts, then OUT through mid-supply
  let half = v(vdda)[0]/2
  let cross = -1
  let trip = -1
  meas tran cross when v(x)=v(vb) rise=1 td=835n
  if cross > 0
    meas tran trip when v(out)=$&half rise=1 td=$&cross
  end

  if trip > cross
    let delay = (trip - cross)*1e9
    let millivolts = $level*1000
    echo "delay_ns_$&millivolts = $&delay"
    if delay > $delay_max
      set delay_max = "$&delay"
    end
    if delay < $delay_min
      set delay_min = "$&delay"
    end
  else
    echo "error: no comparator trip measured at vin = $level V"
    set failed = 1
  end
end

if $failed = 0
  let spread = $delay_max - $delay_min
  echo "spread_ns = $&spread"
  echo "delay_max_ns = $delay_max"
end
.endc
.end
