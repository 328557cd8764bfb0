adc: whole converter with its controller, calibration and six conversions
* ------------------------------------------------------------------------------
* adc.sp  whole converter through d_cosim, calibration and conversions
* ------------------------------------------------------------------------------
.include cells/pyramp_adc.spice
.include cells/ramp_source.spice
.include cells/boost_amp.spice
.include cells/sampler.spice
.include cells/ref_divider.spice
.include cells/rail_divider.spice
.include cells/comparator.spice

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* power_up = 1 raises VDDA from zero in 1 us with the bias sink following it,
* and power_up = 2 brings the sink 10 us after VDDA, instead of starting from
* the operating point. Reset is released once the bias is up. vin_cal is the
* input while calibration runs. sequence = 1 converts sixteen levels from
* 0.15 to 1.05 V in steps of 60 mV instead of the eight below, for the
* transistors' own linearity from trip times (make linearity). fine = 0
* calibrates the coarse trim alone.
.param power_up = 0
.param vin_cal  = 0.15
.param sequence = 0
.param fine     = 1

* Length of the run: the controller's wait, two settle frames, seven coarse
* pairs, the bracket's two pairs or three fine bits of fine_pairs pairs, the
* stored-count frame and the conversions, with 11 us for the late sink and
* two more settle frames. A V015 calibration frame lasts 3 us, a VREF frame
* 12 us and a rail frame 14.2 us. fine_pairs must follow FINE_PAIRS of the
* controller.
.param fine_pairs  = 2
.param low_frame   = 3u
.param high_frame  = 12u
.param cal_pairs   = {7 + (fine > 0.5 ? 3*fine_pairs : 2)}
.param cal_time    = {40.96u + 3*low_frame + cal_pairs*(low_frame + high_frame)}
.param run_stop    = {cal_time + (power_up > 1.5 ? 11u : 0) + 6u + 2*low_frame + (sequence > 0.5 ? 16*12u : 8*12u + 5*14.2u)}
.param supply_on = {min(power_up, 1)}
.param sink_at   = {power_up > 1.5 ? 10u : 0}
.param reset_at  = {power_up > 0.5 ? sink_at + 1.1u : 100n}

* ------------------------------------------------------------------------------
* Supplies, reference and bias
* ------------------------------------------------------------------------------
vdda     vdda     0        pwl(0 {vdd*(1 - supply_on)} 1u {vdd})
vref     vref_src 0        {vref}
rvref    vref_src vref     10

* The chip's bias sink is a transistor, so it cannot pull IBIAS below ground.
* Its enable rises over 1 us, with VDDA or 10 us after it.
vsink    sink_on  0        pwl(0 {1 - supply_on} {sink_at + 1n} {1 - supply_on} {sink_at + 1u} 1)
bibias   ibias    0        i = {ibias} * v(sink_on) * tanh(max(v(ibias), 0) / 50m)
rbias    ibias    0        100meg

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
* vin_cal until calibration is done, then one level a frame, stepped by the
* counter of valid pulses below: 0.30, 0.60, 0.90, 0.90, 0.60, 0.30 V, the
* supply and ground.
bvin     vin_src  0  v = v(done) < {vdd/2} ? {vin_cal} :
+                      {sequence} > 0.5 ? 0.15 + 0.06 * (u(v(step0) - {vdd/2}) + 2 * u(v(step1) - {vdd/2})
+                                                      + 4 * u(v(step2) - {vdd/2}) + 8 * u(v(step3) - {vdd/2})) :
+                      v(step2) < {vdd/2} ? (v(step1) < {vdd/2} ? (v(step0) < {vdd/2} ? 0.30 : 0.60)
+                                                             : 0.90)
+                                         : (v(step1) < {vdd/2} ? (v(step0) < {vdd/2} ? 0.60 : 0.30)
+                                                             : (v(step0) < {vdd/2} ? {vdd} : 0))
rvin     vin_src  vin      10k

* The rail on VIN33 through its source resistance, 3.3 V until the rail frames.
* hv asks for the rail from the frame before, because the controller samples
* it at period 0 and the counter steps 11 ns later. Frames 8 to 12 convert
* 1.0, 2.0 and 3.0 V, a rail above 3.5 V and one below 0.5 V.
bstep    steps    0  v = u(v(step0) - {vdd/2}) + 2 * u(v(step1) - {vdd/2})
+                      + 4 * u(v(step2) - {vdd/2}) + 8 * u(v(step3) - {vdd/2})
bvin33   vin33_src 0 v = {sequence} > 0.5 ? 3.3 :
+                      v(steps) < 7.5 ? 3.3 : v(steps) < 8.5 ? 1.0 : v(steps) < 9.5 ? 2.0 :
+                      v(steps) < 10.5 ? 3.0 : v(steps) < 11.5 ? 3.6 : 0.3
rvin33   vin33_src vin33   100
bhv      hv       0  v = {sequence} < 0.5 && v(steps) > 6.5 && v(steps) < 11.5 ? {vdd} : 0
vfine    fine_in  0  {fine * vdd}

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
xadc     vdda 0 vin vin33 vref ibias sel_in sel_lo sel_hi sel_hv rst_x rst_ramp ped
+        trim0 trim1 trim2 trim3 trim4 trim5 trim6 ftrim0 ftrim1 ftrim2 kick comp pyramp_adc

* The controller's input on COMP, the flow's buf_4 on the pin and its wire
ccomp    comp     0        5f

* At the operating point the controller's outputs are all low: its reset
* acts at the first clock edge. RAMP, X and the C_s bottom plate then have no
* DC path, and the ramp source saturates against a floating RAMP, an
* operating point that KLU missed in one mismatch sample. The operating point
* starts them where the reset puts them 11 ns later: the ramp discharged, X at
* VB (6/7 of VREF) and C_s at V015 (1/7 of VREF), or at zero from zero
* supplies.
.ic v(xadc.ramp)=0 v(xadc.x)={(1 - supply_on)*6*vref/7}
+   v(xadc.xsamp.bottom)={(1 - supply_on)*vref/7}

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------
* The outputs are delayed by one clock period plus 1 ns, and the step is held
* to one period. d_cosim cannot step the controller back, and it cuts any step
* that ends more than its delay after an output edge. ngspice could then reject
* the cut step and fall back past clock edges that the controller had already
* taken, which clocked it twice. Within the delay no step is cut, and the
* controls keep the phase that a 1 ns delay gives them. A longer step could
* hold two rising edges, and d_cosim would then post only the later outputs.
.param cosim_delay = 11n
.model ctrl d_cosim simulation="$ROOT/build/ctrl/pyramp_ctrl.so" delay={cosim_delay}

* The outputs follow the wrapper's two vectors in the order that make ctrl
* checks: code_out, then pins_out.
actrl    [d_clk d_rst_n d_cal d_hv d_fine d_comp]
+        [d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+         d_kind2 d_kind1 d_kind0
+         d_sel_in d_sel_lo d_sel_hi d_sel_hv d_rst_x d_rst_ramp d_ped d_kick
+         d_trim6 d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ftrim2 d_ftrim1 d_ftrim0
+         d_code_hv d_valid d_done d_fail d_over d_under] ctrl

* 100 MHz count clock, kept digital
vzero    zero     0        0
aclock   zero     d_clk    clock
.model clock d_osc cntl_array=[0 1] freq_array=[100e6 100e6] duty_cycle=0.5
+        init_phase=180 rise_delay=10p fall_delay=10p

vrst_n   rst_n    0        pwl(0 0 {reset_at} 0 {reset_at + 0.2n} {vdd})
vcal     cal      0        0
ain      [rst_n cal hv fine_in comp] [d_rst_n d_cal d_hv d_fine d_comp] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Controls into the converter, 200 ps edges
aout     [d_sel_in d_sel_lo d_sel_hi d_sel_hv d_rst_x d_rst_ramp d_ped d_kick
+         d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim5 d_trim6 d_ftrim0 d_ftrim1 d_ftrim2]
+        [sel_in sel_lo sel_hi sel_hv rst_x rst_ramp ped kick
+         trim0 trim1 trim2 trim3 trim4 trim5 trim6 ftrim0 ftrim1 ftrim2] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+        input_load=1e-15 t_rise=200p t_fall=200p

* Results, read by the measurements below
aresult  [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+         d_code_hv d_valid d_done d_fail d_over d_under]
+        [code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+         code_hv valid done fail over under] logic_out

* ------------------------------------------------------------------------------
* Input stepper
* ------------------------------------------------------------------------------
* A ripple counter of valid pulses, held clear until calibration is done
.model step_flop d_tff clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
.model step_inv d_inverter rise_delay=10p fall_delay=10p
ahigh    [one]    [d_one]  logic_in
vone     one      0        {vdd}
aclear   d_done   d_clear  step_inv
alow     [zero]   [d_low]  logic_in
astep0   d_one d_valid   d_low d_clear d_step0 d_step0_n step_flop
astep1   d_one d_step0_n d_low d_clear d_step1 d_step1_n step_flop
astep2   d_one d_step1_n d_low d_clear d_step2 d_step2_n step_flop
astep3   d_one d_step2_n d_low d_clear d_step3 d_step3_n step_flop
astep    [d_step0 d_step1 d_step2 d_step3] [step0 step1 step2 step3] logic_out

.option reltol=1e-4
* KLU solves the extracted ramp source's matrix faster than Sparse (design
* notes, section 6). The deck runs no .noise, for which the project keeps to
* Sparse.
.option klu rshunt=1e15

.csparam sequence = {sequence}
.csparam output_lag = {cosim_delay + 100p}
.csparam run_stop = {run_stop}

.control
save v(vdda) v(vref_src) i(vdda) i(vref) v(vref) v(xadc.vb) v(xadc.ramp) v(rst_x) v(rst_ramp)
+    v(comp) v(valid) v(done) v(fail) v(over) v(under)
+    v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+    v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(ftrim0) v(ftrim1) v(ftrim2)
+    v(sel_hv) v(code_hv) v(hv) v(vin33_src)
let stop = run_stop
tran 10n $&stop 0 10n

let supply = vecmax(v(vdda))
let half = supply / 2
let code = (v(code0) gt half) + 2 * (v(code1) gt half) + 4 * (v(code2) gt half) + 8 * (v(code3) gt half) + 16 * (v(code4) gt half) + 32 * (v(code5) gt half) + 64 * (v(code6) gt half) + 128 * (v(code7) gt half) + 256 * (v(code8) gt half) + 512 * (v(code9) gt half)
let trim = (v(trim0) gt half) + 2 * (v(trim1) gt half) + 4 * (v(trim2) gt half) + 8 * (v(trim3) gt half) + 16 * (v(trim4) gt half) + 32 * (v(trim5) gt half) + 64 * (v(trim6) gt half)
let ftrim = (v(ftrim0) gt half) + 2 * (v(ftrim1) gt half) + 4 * (v(ftrim2) gt half)

* Record of the frame events, which the post checks against COMP's trips,
* and the time from a clock edge to a control's mid-supply crossing
let output_lag_ns = 1e9 * output_lag
echo "output_lag_ns = $&output_lag_ns"
* Twelve digits keep time points that lie under a picosecond apart distinct.
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata adc_events.txt v(comp) v(rst_x) v(rst_ramp) v(valid) v(done) v(over) v(under) code
+ v(sel_hv) v(code_hv) v(hv)

* ------------------------------------------------------------------------------
* Calibration
* ------------------------------------------------------------------------------
set failed = 0
let t_done = -1
meas tran t_done when v(done) = $&half rise=1
if t_done lt 0
  echo "error: calibration did not finish"
  set failed = 1
end

* ------------------------------------------------------------------------------
* Conversions
* ------------------------------------------------------------------------------
* Inputs of the frames after calibration, and the ideal codes. The first six
* of the standard frames count for the error, then the rail's three. The
* rail's levels are given at the tap, 3/10 of the rail.
if sequence gt 0.5
  compose level values 0.15 0.21 0.27 0.33 0.39 0.45 0.51 0.57 0.63 0.69 0.75 0.81 0.87 0.93 0.99 1.05
  let judged = 16
else
  compose level values 0.30 0.60 0.90 0.90 0.60 0.30 0 0 0.30 0.60 0.90 1.08 0.09
  let level[6] = supply
  let judged = 6
end
let frames = length(level)
let vref_volts = v(vref_src)[0]
let ideal = 1023 * (level - vref_volts / 7) / (6 * vref_volts / 7)
let codes = vector(frames) * 0 - 1
let ends = vector(frames) * 0 - 1

if $failed = 0
  let k = 0
  while k lt frames
    let t_end = -1
    let index = k + 1
    meas tran t_end when v(valid) = $&half rise=$&index
    if t_end gt 0
      let ends[k] = t_end
      let t_read = t_end + 100n
      let value = -1
      meas tran value find code at=$&t_read
      let codes[k] = floor(value + 0.5)
    else
      echo "error: no result for frame $&index"
      set failed = 1
    end
    let k = k + 1
  end
end

if $failed = 0
  let worst = 0
  let k = 0
  while k lt judged
    let error = abs(codes[k] - ideal[k])
    if error gt worst
      let worst = error
    end
    let k = k + 1
  end
  echo "error_lsb = $&worst"
end

* The standard frames by name, the rails, the supply and the ramp residue
if $failed = 0
  if sequence gt 0.5
    let k = 0
    while k lt frames
      let value = codes[k]
      let index = k + 1
      echo "sweep_code_$&index = $&value"
      let k = k + 1
    end
  else
    let code_030_up = codes[0]
    let code_060_up = codes[1]
    let code_090_up = codes[2]
    let code_090_down = codes[3]
    let code_060_down = codes[4]
    let code_030_down = codes[5]
    let code_vdda = codes[6]
    let code_ground = codes[7]
    echo "code_030_up = $&code_030_up"
    echo "code_060_up = $&code_060_up"
    echo "code_090_up = $&code_090_up"
    echo "code_090_down = $&code_090_down"
    echo "code_060_down = $&code_060_down"
    echo "code_030_down = $&code_030_down"
    echo "code_vdda = $&code_vdda"
    echo "code_ground = $&code_ground"
    let ideal_030 = ideal[0]
    let ideal_060 = ideal[1]
    let ideal_090 = ideal[2]
    echo "ideal_030 = $&ideal_030"
    echo "ideal_060 = $&ideal_060"
    echo "ideal_090 = $&ideal_090"

    * Rails: full scale with over, then zero with under
    let t_over = ends[6] + 100n
    let t_under = ends[7] + 100n
    let over_flag = -1
    let under_flag = -1
    meas tran over_flag find v(over) at=$&t_over
    meas tran under_flag find v(under) at=$&t_under
    let rail_errors = (code_vdda ne 1023) + (over_flag lt half) + (code_ground ne 0) + (under_flag lt half)
    echo "rail_errors = $&rail_errors"

    * The rail: 1.0, 2.0 and 3.0 V for the error, then 3.6 V with over and
    * 0.3 V with under
    let worst_hv = 0
    let k = 8
    while k lt 11
      let error = abs(codes[k] - ideal[k])
      if error gt worst_hv
        let worst_hv = error
      end
      let k = k + 1
    end
    echo "error_hv_lsb = $&worst_hv"
    let code_hv_1v0 = codes[8]
    let code_hv_2v0 = codes[9]
    let code_hv_3v0 = codes[10]
    let code_hv_high = codes[11]
    let code_hv_low = codes[12]
    echo "code_hv_1v0 = $&code_hv_1v0"
    echo "code_hv_2v0 = $&code_hv_2v0"
    echo "code_hv_3v0 = $&code_hv_3v0"
    echo "code_hv_high = $&code_hv_high"
    echo "code_hv_low = $&code_hv_low"
    let t_over = ends[11] + 100n
    let t_under = ends[12] + 100n
    let over_flag = -1
    let under_flag = -1
    meas tran over_flag find v(over) at=$&t_over
    meas tran under_flag find v(under) at=$&t_under
    let hv_rail_errors = (code_hv_high ne 1023) + (over_flag lt half) + (code_hv_low ne 0) + (under_flag lt half)
    echo "hv_rail_errors = $&hv_rail_errors"

    * Supply and reference over the first 0.60 V frame
    let t_start = ends[1] - 12u
    let t_stop = ends[1]
    let idd = 0
    let iref = 0
    let vpin = 0
    meas tran idd avg i(vdda) from=$&t_start to=$&t_stop
    meas tran iref avg i(vref) from=$&t_start to=$&t_stop
    meas tran vpin avg v(vref) from=$&t_start to=$&t_stop
    let idd_ua = -1e6 * idd
    let vref_ua = -1e6 * iref
    echo "idd_ua = $&idd_ua"
    echo "vref_ua = $&vref_ua"
    echo "vref_pin_v = $&vpin"

    * Ramp left by the reset after the frame with no trip (VDDA), against the
    * frame after a trip (0.60 V). Valid rises at period 0, and the ramp is read
    * at period 79.5, half a period before X is released. Up to then only the
    * reset acts on the ramp, so what is left of the last frame is largest there.
    * From period 81 the input gate and the pedestal kick the ramp through C_c
    * by amounts that follow the new input (0 V against 0.90 V here), not the
    * last frame.
    let t_free = ends[6] + 795n
    let t_tripped = ends[1] + 795n
    let ramp_free = 0
    let ramp_tripped = 0
    meas tran ramp_free find v(xadc.ramp) at=$&t_free
    meas tran ramp_tripped find v(xadc.ramp) at=$&t_tripped
    let ramp_residue_uv = 1e6 * abs(ramp_free - ramp_tripped)
    echo "ramp_residue_uv = $&ramp_residue_uv"
  end

  let last = frames - 1
  let t_last = ends[last] + 100n
  let final_trim = 0
  meas tran final_trim find trim at=$&t_last
  let final_trim = floor(final_trim + 0.5)
  echo "trim = $&final_trim"
  let final_ftrim = 0
  meas tran final_ftrim find ftrim at=$&t_last
  let final_ftrim = floor(final_ftrim + 0.5)
  echo "ftrim = $&final_ftrim"
  let fail_flag = 0
  meas tran fail_flag find v(fail) at=$&t_last
  let cal_fail = fail_flag gt half
  echo "cal_fail = $&cal_fail"
end

* ------------------------------------------------------------------------------
* VB at X release
* ------------------------------------------------------------------------------
* VB just before X is released in every frame, against the first frame, whose
* X reset has been closed since power-up
if $failed = 0
  let residue = 0
  let vb_first = 0
  * Falls of RST_X in the run, counted on the vector so that no measure is
  * asked for a fall that does not exist
  let rst_high = v(rst_x) gt half
  let points = length(rst_high)
  let last_but_one = points - 2
  let last = points - 1
  let fall_points = rst_high[0,$&last_but_one] * (1 - rst_high[1,$&last])
  let releases = floor(mean(fall_points) * (points - 1) + 0.5)
  let frame = 1
  while frame le releases
    let t_release = -1
    meas tran t_release when v(rst_x) = $&half fall=$&frame
    if t_release lt 0
      echo "error: release $&frame of $&releases not found"
      set failed = 1
      break
    end
    let t_before = t_release - 2n
    let vb_release = 0
    meas tran vb_release find v(xadc.vb) at=$&t_before
    if frame eq 1
      let vb_first = vb_release
    end
    let deviation = abs(vb_release - vb_first)
    if deviation gt residue
      let residue = deviation
    end
    let frame = frame + 1
  end
  if releases gt 20
    if $failed = 0
      let vb_residue_uv = 1e6 * residue
      echo "vb_frames = $&releases"
      echo "vb_residue_uv = $&vb_residue_uv"
    end
  else
    echo "error: only $&releases frames found for the VB residue"
  end
end
.endc
.end
