ramp_startup: ramp current settling from power-up at trim 72, sink with VDDA and late
* ------------------------------------------------------------------------------
* ramp_startup.sp  ramp current settling from power-up
* ------------------------------------------------------------------------------
.include cells/boost_amp.spice
.include cells/ramp_source.spice

* ------------------------------------------------------------------------------
* Power-up order
* ------------------------------------------------------------------------------
* late = 0: the bias sink rises with VDDA and reset is released at 1 us.
* late = 1: the sink arrives 10 us after VDDA, and reset is released once it
* is up. KICK falls 2 us after the reset release in both orders.
.param late      = 0
.param t_sink    = {11u*late}
.param t_reset   = {1u + 11u*late}
.param t_release = {t_reset + 2u}

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* The chip's bias generator sinks IBIAS through a transistor, so the sink
* gives no current at or below 0 V and cannot pre-bias the bank while VDDA is
* still low.
vdda    vdda      0  pwl(0 0 1u {vdd})
bsink   ibias     0  i = {ibias}*tanh(max(v(ibias), 0)/50m)*min(max((time - {t_sink})/1u, 0), 1)

* ------------------------------------------------------------------------------
* Controller outputs
* ------------------------------------------------------------------------------
* RST and KICK at VDDA level while asserted, 200 ps edges, 1 kOhm out
vrst_on  rst_on   0  pwl(0 1 {t_reset} 1 {t_reset + 200p} 0)
vkick_on kick_on  0  pwl(0 1 {t_release} 1 {t_release + 200p} 0)
brst     rst_drv  0  v = v(vdda)*v(rst_on)
bkick    kick_drv 0  v = v(vdda)*v(kick_on)
rrst     rst_drv  rst  1k
rkick    kick_drv kick 1k

* Trim code 72 following VDDA
rtrim0  0         trim0 1k
rtrim1  0         trim1 1k
rtrim2  0         trim2 1k
rtrim3  vdda      trim3 1k
rtrim4  0         trim4 1k
rtrim5  0         trim5 1k
rtrim6  vdda      trim6 1k

* ------------------------------------------------------------------------------
* Ramp source and its loads
* ------------------------------------------------------------------------------
* FTRIM0..2 are held low.
xdut    vdda 0 ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 0 0 kick rst ramp gb gb
+       ibcmp ramp_source
* The hold source drives RAMP through 1 kOhm against C_ramp. Straight onto
* the cascode drain, its current rings between time steps by 0.2%. It stays
* at 0 V while RST holds RAMP, so that it does not fight the reset switch,
* and takes RAMP to 0.5 V within 0.5 us of the release. Its current is then
* the current that C_ramp would take, 1.5 us before KICK falls.
vramp   hold      0  pwl(0 0 {t_reset} 0 {t_reset + 0.5u} 0.5)
rhold   hold      ramp 1k
cramp   ramp      0  11.3p
xcmpb   ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* A copy of the kick's source resistor, for its value at the corner
vcopy   copy      0  1m
xrcopy  copy      0 0 sky130_fd_pr__res_high_po_0p35 l=12

.control
save i(vramp) i(vcopy) v(xdut.kick_source)

set failed = 0
let settle_worst = -1
let leak_worst = -1e3

foreach order 0 1
  alterparam late = $order
  reset
  let t_stop = 80e-6 + 11e-6*$order
  tran 10n $&t_stop 0 50n
  let released = t_stop - 77e-6

  * ----------------------------------------------------------------------------
  * Settling to 0.1%
  * ----------------------------------------------------------------------------
  * The final value is the mean over the last 20 us. The settling time is
  * the last sample after KICK falls that lies outside the band, and counts
  * only if it falls before the averaging window.
  let late_from = released + 57e-6
  let final = -1
  meas tran final avg i(vramp) from=$&late_from to=$&t_stop
  let settle = -1
  if final > 0.5e-6
    let band = 1e-3*final
    let outside = (abs(i(vramp) - final) gt band)*(time ge released)
    let last_out = vecmax(time*outside)
    if last_out < late_from
      let settle = (last_out - released)*1e6
      if settle < 0
        let settle = 0
      end
    end
  end
  if settle < 0
    echo "error: ramp current not within 0.1% before the averaging window, order $order"
    set failed = 1
  else
    if $order = 0
      echo "settle_with_us = $&settle"
    else
      echo "settle_late_us = $&settle"
    end
    if settle > settle_worst
      let settle_worst = settle
    end
  end

  * ----------------------------------------------------------------------------
  * Kick leg with KICK low
  * ----------------------------------------------------------------------------
  * Every current of the leg's channel flows through xrkick, so its top node
  * over the resistor's value gives the leakage. The node is averaged over the
  * last 20 us, because it steps by about 2 uV from one time step to the next,
  * several times the 0.3 uV of the leakage at ff_hot.
  let source_v = -1e3
  let copy_i = 0
  meas tran source_v avg v(xdut.kick_source) from=$&late_from to=$&t_stop
  meas tran copy_i avg i(vcopy) from=$&late_from to=$&t_stop
  if source_v > -1e2 and copy_i < 0
    let resistance = -1e-3/copy_i
    let leak = source_v/resistance*1e9
    if leak > leak_worst
      let leak_worst = leak
    end
  else
    echo "error: no kick leg reading, order $order"
    set failed = 1
  end
end

if $failed = 0
  echo "settle_us = $&settle_worst"
  echo "kick_leak_na = $&leak_worst"
end
.endc
.end
