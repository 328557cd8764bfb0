ramp_dc: ramp current against the RAMP voltage at three trim codes
* ------------------------------------------------------------------------------
* ramp_dc.sp  ramp current flatness and cascode headroom
* ------------------------------------------------------------------------------
.include cells/boost_amp.spice
.include cells/ramp_source.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdda    vdda      0  {vdd}
ibias   ibias     0  {ibias}
rbias   ibias     0  100meg

* ------------------------------------------------------------------------------
* Trim code and reset, each through 1 kOhm
* ------------------------------------------------------------------------------
* The trim bits are set by alter in the control section, so that the netlist
* and the kit's models are read once, not again for each code.
vtrim0  trim_src0 0  0
vtrim1  trim_src1 0  0
vtrim2  trim_src2 0  0
vtrim3  trim_src3 0  0
vtrim4  trim_src4 0  0
vtrim5  trim_src5 0  0
vtrim6  trim_src6 0  0
rtrim0  trim_src0 trim0 1k
rtrim1  trim_src1 trim1 1k
rtrim2  trim_src2 trim2 1k
rtrim3  trim_src3 trim3 1k
rtrim4  trim_src4 trim4 1k
rtrim5  trim_src5 trim5 1k
rtrim6  trim_src6 trim6 1k
vftrim0 ftrim_src0 0 0
vftrim1 ftrim_src1 0 0
vftrim2 ftrim_src2 0 0
rftrim0 ftrim_src0 ftrim0 1k
rftrim1 ftrim_src1 ftrim1 1k
rftrim2 ftrim_src2 ftrim2 1k
vrst    rst_src   0  0
rrst    rst_src   rst 1k

* ------------------------------------------------------------------------------
* Ramp source and its loads
* ------------------------------------------------------------------------------
* GB and GC are joined as in the top cell. RAMP is forced, so C_ramp, which
* would only add its C dV/dt to the measured current, is left out. KICK is
* held low.
xdut    vdda 0 ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 ftrim0 ftrim1 ftrim2 0 rst ramp
+       gb gb ibcmp ramp_source
vramp   ramp      0  pwl(0 0 1 1)
xcmpb   ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Sweeps
* ------------------------------------------------------------------------------
* RAMP is swept by a transient at 1 V/s, not by a DC sweep. The sign-off runs
* ngspice in HSPICE-compatible mode, where a DC sweep solves every point from
* scratch, with gmin stepping in this loop: about 7 s a point on Magic's
* extraction of the ramp source, against a few Newton steps a point here. At 1 V/s the current
* into RAMP's own capacitance (under 1 pF of junctions and wiring) is below
* 1 pA, 1e-6 of the ramp current.
.control
save i(vramp) v(ramp) v(gb) v(vdda)
set wr_singlescale
set wr_vecnames
op
let supply = v(vdda)
set supply = "$&supply"

set found = 0
foreach trim 0 72 127
  set code = $trim
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = $supply * (floor($code / weight) - 2 * floor($code / (2 * weight)))
    alter vtrim$bit dc = $&level
    let weight = 2 * weight
  end
  * RAMP from 0 to 1.0 V, a point each 10 mV
  tran 10m 1 0 10m
  linearize
  let ramp_volts = v(ramp)
  let ramp_current = i(vramp)
  setscale ramp_volts
  wrdata ramp_dc_trim{$trim}.txt ramp_current
  if $trim = 72
    if length(ramp_current) = 101
      let microamps = ramp_current[50]*1e6
      set ramp_ua = "$&microamps"
      set found = 1
    end
  end
end

if $found = 1
  echo "ramp_ua = $ramp_ua"
end

* ------------------------------------------------------------------------------
* Cascode headroom at trim 127
* ------------------------------------------------------------------------------
* The amplifier's lowest useful output is taken as GB where, with RAMP swept
* on from 1.0 V to VDDA, the ramp current has fallen 0.1% below its 1.0 V value.
* The trim is still 127 from the last sweep.
let span = $supply - 1.0
alter @vramp[pwl] = [ 0 1.0 $&span $supply ]
tran 5m $&span 0 5m
let ramp_current = i(vramp)
let gate = v(gb)
let gc = gate[0]
if ramp_current[0] > 0.5e-6
  echo "gc_v = $&gc"
  let target = 0.999*ramp_current[0]
  let loss_ramp_v = -1
  let gb_floor_v = -1
  if vecmin(ramp_current) < target
    meas tran loss_time when i(vramp)=target fall=1
    meas tran loss_ramp_v find v(ramp) at=loss_time
  end
  if loss_ramp_v > 1.0
    meas tran gb_floor_v find v(gb) at=loss_time
    if gb_floor_v > 0
      let margin = gc - gb_floor_v
      echo "gb_margin_v = $&margin"
    end
  end
end

* ------------------------------------------------------------------------------
* Fine legs at trim 72
* ------------------------------------------------------------------------------
* One sweep with each fine leg on alone, for the behavioural model
let weight = 1
foreach bit 0 1 2 3 4 5 6
  let level = $supply * (floor(72 / weight) - 2 * floor(72 / (2 * weight)))
  alter vtrim$bit dc = $&level
  let weight = 2 * weight
end
alter @vramp[pwl] = [ 0 0 1 1 ]
foreach leg 0 1 2
  alter vftrim$leg dc = $supply
  tran 10m 1 0 10m
  linearize
  let ramp_volts = v(ramp)
  let ramp_current = i(vramp)
  setscale ramp_volts
  wrdata ramp_dc_fine{$leg}.txt ramp_current
  alter vftrim$leg dc = 0
end
.endc
.end
