ramp_dc: ramp current against the RAMP voltage at three trim codes
* ------------------------------------------------------------------------------
* ramp_dc.sp  ramp current flatness and cascode headroom
* ------------------------------------------------------------------------------
.include cells/boost_amp.spice
.include cells/ramp_source.spice

.param code       = 0
.param ramp_level = 0.5

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdda    vdda      0  {vdd}
ibias   ibias     0  {ibias}
rbias   ibias     0  100meg

* ------------------------------------------------------------------------------
* Trim code and reset, each through 1 kOhm
* ------------------------------------------------------------------------------
vtrim0  trim_src0 0  {vdd*(floor(code/1)  - 2*floor(code/2))}
vtrim1  trim_src1 0  {vdd*(floor(code/2)  - 2*floor(code/4))}
vtrim2  trim_src2 0  {vdd*(floor(code/4)  - 2*floor(code/8))}
vtrim3  trim_src3 0  {vdd*(floor(code/8)  - 2*floor(code/16))}
vtrim4  trim_src4 0  {vdd*(floor(code/16) - 2*floor(code/32))}
vtrim5  trim_src5 0  {vdd*(floor(code/32) - 2*floor(code/64))}
vtrim6  trim_src6 0  {vdd*(floor(code/64) - 2*floor(code/128))}
rtrim0  trim_src0 trim0 1k
rtrim1  trim_src1 trim1 1k
rtrim2  trim_src2 trim2 1k
rtrim3  trim_src3 trim3 1k
rtrim4  trim_src4 trim4 1k
rtrim5  trim_src5 trim5 1k
rtrim6  trim_src6 trim6 1k
vrst    rst_src   0  0
rrst    rst_src   rst 1k

* ------------------------------------------------------------------------------
* Ramp source and its loads
* ------------------------------------------------------------------------------
* GB and GC are joined as in the top cell. RAMP is forced, so C_ramp only
* stands in for the load.
xdut    vdda 0 ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 rst ramp gb gb
+       ibcmp ramp_source
vramp   ramp      0  {ramp_level}
cramp   ramp      0  11.3p
xcmpb   ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save i(vramp) v(gb) v(vdda)
set wr_singlescale
set wr_vecnames

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------
let found = 0
foreach trim 0 72 127
  alterparam code = $trim
  reset
  dc vramp 0 1.0 0.01
  let ramp_current = i(vramp)
  wrdata ramp_dc_trim{$trim}.txt ramp_current
  if $trim = 72
    if length(ramp_current) = 101
      let microamps = ramp_current[50]*1e6
      set ramp_ua = "$&microamps"
      let const.found = 1
    end
  end
end

if const.found > 0
  echo "ramp_ua = $ramp_ua"
end

* ------------------------------------------------------------------------------
* Cascode headroom at trim 127
* ------------------------------------------------------------------------------
* The amplifier's lowest useful output is taken as GB where, with RAMP swept
* on from 1.0 V to VDDA, the ramp current has fallen 0.1% below its 1.0 V value.
let supply = vecmax(v(vdda))
alterparam code = 127
reset
dc vramp 1.0 $&supply 0.005
let ramp_current = i(vramp)
let gate = v(gb)
let gc = gate[0]
if ramp_current[0] > 0.5e-6
  echo "gc_v = $&gc"
  let target = 0.999*ramp_current[0]
  let loss_ramp_v = -1
  let gb_floor_v = -1
  if vecmin(ramp_current) < target
    meas dc loss_ramp_v when ramp_current=target fall=1
  end
  if loss_ramp_v > 1.0
    meas dc gb_floor_v find v(gb) at=loss_ramp_v
    if gb_floor_v > 0
      let margin = gc - gb_floor_v
      echo "gb_margin_v = $&margin"
    end
  end
end
.endc
.end
