ramp_startup: ramp current settling after VDDA rises at trim 72
* ------------------------------------------------------------------------------
* ramp_startup.sp  ramp current settling from power-up
* ------------------------------------------------------------------------------
.include cells/boost_amp.spice
.include cells/ramp_source.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdda    vdda      0  pwl(0 0 1u {vdd})
ibias   ibias     0  {ibias}
rbias   ibias     0  100meg

* ------------------------------------------------------------------------------
* Trim code 72 following VDDA, reset low
* ------------------------------------------------------------------------------
rtrim0  0         trim0 1k
rtrim1  0         trim1 1k
rtrim2  0         trim2 1k
rtrim3  vdda      trim3 1k
rtrim4  0         trim4 1k
rtrim5  0         trim5 1k
rtrim6  vdda      trim6 1k
rrst    0         rst   1k

* ------------------------------------------------------------------------------
* Ramp source and its loads
* ------------------------------------------------------------------------------
xdut    vdda 0 ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 rst ramp gb gb
+       ibcmp ramp_source
* The hold source drives RAMP through 1 kOhm against C_ramp. Straight onto
* the cascode drain, its current rings between time steps by 0.2%.
vramp   hold      0  0.5
rhold   hold      ramp 1k
cramp   ramp      0  11.3p
xcmpb   ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save i(vramp)
tran 10n 80u 0 50n
let ramp_current = i(vramp)

* ------------------------------------------------------------------------------
* Settling to 0.1%
* ------------------------------------------------------------------------------
* The final value is the mean over 60 to 80 us. The settling time is the last
* sample outside the band, and is printed only if it falls before 60 us.
let late = time ge 60u
let final = mean(ramp_current*late)/mean(late)
let band = 1e-3*abs(final)
let outside = abs(ramp_current - final) gt band
let last_out = vecmax(time*outside)
if final > 0.5e-6
  if last_out < 60u
    let settle = last_out*1e6
    echo "settle_us = $&settle"
  else
    echo "ramp current not within 0.1% by 60 us"
  end
end
.endc
.end
