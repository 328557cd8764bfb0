trim_steps: ramp current steps over the trim codes around the typical target
* ------------------------------------------------------------------------------
* trim_steps.sp  coarse and fine trim step sizes in units of the unit leg
* ------------------------------------------------------------------------------
.include cells/boost_amp.spice
.include cells/ramp_source.spice

* ------------------------------------------------------------------------------
* Supply, bias and trim code
* ------------------------------------------------------------------------------
vdda    vdda      0  {vdd}
ibias   ibias     0  {ibias}
rbias   ibias     0  100meg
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
rrst    0         rst   1k

* ------------------------------------------------------------------------------
* Ramp source, RAMP held at mid-range
* ------------------------------------------------------------------------------
xdut    vdda 0 ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 ftrim0 ftrim1
+       ftrim2 0 rst ramp gb gb ibcmp ramp_source
vramp   ramp      0  0.5
xcmpb   ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Codes 62 to 82, fine codes 0 to 7 at each
* ------------------------------------------------------------------------------
* The unit is the mean coarse step over the 20 codes, taken at fine code 0.
* Each coarse step is printed in units, and the worst departure from one unit
* follows. The fine codes run from 0 to 7 at every code up to 81, and the
* step out of fine code 7 lands on the next coarse code at fine code 0, so
* that a gap left by a large coarse step shows in the largest fine step. The
* smallest fine step takes only the seven steps within a coarse code, where
* a step backwards would stall a search over the fine code. A fine leg's
* current is the change as it is switched on alone, the mean over codes 62
* to 81.
.control
save i(vramp) v(vdda)
op
let supply = v(vdda)
set supply = "$&supply"

* Each operating point is a plot of its own, so the currents are kept in
* list variables
set currents = ( )
set fine_currents = ( )
foreach code 62 63 64 65 66 67 68 69 70 71 72 73 74 75 76 77 78 79 80 81 82
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = $supply * (floor($code / weight) - 2 * floor($code / (2 * weight)))
    alter vtrim$bit dc = $&level
    let weight = 2 * weight
  end
  if $code = 82
    set fine_codes = ( 0 )
  else
    set fine_codes = ( 0 1 2 3 4 5 6 7 )
  end
  foreach fine $fine_codes
    let weight = 1
    foreach bit 0 1 2
      let level = $supply * (floor($fine / weight) - 2 * floor($fine / (2 * weight)))
      alter vftrim$bit dc = $&level
      let weight = 2 * weight
    end
    op
    let current = i(vramp)
    set fine_currents = ( $fine_currents $&current )
    if $fine = 0
      set currents = ( $currents $&current )
      if $code = 62
        set first = "$&current"
      end
      if $code = 82
        set final = "$&current"
      end
    end
  end
end

* Coarse steps
let unit = ($final - $first) / 20
let worst = 0
let code = 61
foreach current $currents
  if code gt 61
    let step = ($current - $last) / unit
    echo "step_$&code = $&step"
    if abs(step - 1) gt worst
      let worst = abs(step - 1)
    end
  end
  set last = "$current"
  let code = code + 1
end
let unit_na = 1e9 * abs(unit)
echo "unit_na = $&unit_na"
echo "step_error_units = $&worst"

* Fine legs and fine steps
let leg0 = 0
let leg1 = 0
let leg2 = 0
let largest = -1e3
let smallest = 1e3
let steps = 0
let position = 0
foreach current $fine_currents
  let fine = position - 8 * floor(position / 8)
  if position gt 0
    let step = ($current - $previous) / unit
    if step gt largest
      let largest = step
    end
    if fine gt 0
      if step lt smallest
        let smallest = step
      end
    end
    let steps = steps + 1
  end
  if fine = 0
    set base = "$current"
  end
  if fine = 1
    let leg0 = leg0 + ($current - $base) / unit
  end
  if fine = 2
    let leg1 = leg1 + ($current - $base) / unit
  end
  if fine = 4
    let leg2 = leg2 + ($current - $base) / unit
  end
  set previous = "$current"
  let position = position + 1
end
if steps = 160
  let leg0 = leg0 / 20
  let leg1 = leg1 / 20
  let leg2 = leg2 / 20
  echo "fine_leg0_units = $&leg0"
  echo "fine_leg1_units = $&leg1"
  echo "fine_leg2_units = $&leg2"
  echo "fine_step_largest_units = $&largest"
  echo "fine_step_smallest_units = $&smallest"
else
  echo "error: $&steps fine steps taken, 160 expected"
end
.endc
.end
