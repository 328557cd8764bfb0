boost_loop: loop gain of the regulated cascode at trims 0 and 127
* ------------------------------------------------------------------------------
* boost_loop.sp  boost loop phase margin, broken between GB and GC
* ------------------------------------------------------------------------------
.include cells/boost_amp.spice
.include cells/ramp_source.spice

.param code = 0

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
* Ramp source with the loop broken at the cascode gate
* ------------------------------------------------------------------------------
* GC is a gate, so the series source sees no loading on either side and
* T = -v(gb)/v(gc). FTRIM0..2 and KICK are held low.
xdut    vdda 0 ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 0 0 0 rst ramp gb gc
+       ibcmp ramp_source
vinj    gc        gb  dc 0 ac 1

* RAMP sits at 0.5 V through 1 GH, which is a short at DC and over 60 GOhm
* above 10 kHz, so only C_ramp loads the cascode drain in the loop band. The
* sweep starts at 10 Hz, above the 1.5 Hz resonance of the inductor and
* C_ramp, so that the unwrapped phase starts clean.
vhold   hold      0  0.5
lhold   hold      ramp 1g
cramp   ramp      0  11.3p
xcmpb   ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(gb) v(gc)
set margins = 0
set worst = 1000

foreach trim 0 127
  alterparam code = $trim
  reset
  ac dec 40 10 1g
  let loop = -v(gb)/v(gc)
  let loop_db = db(loop)
  let loop_phase = 180 + cph(loop)*180/pi
  if vecmax(loop_db) > 0
    if vecmin(loop_db) < 0
      set ugf_name = ugf_trim{$trim}_hz
      set pm_name = pm_trim{$trim}_deg
      meas ac $ugf_name when loop_db=0 fall=1
      meas ac $pm_name find loop_phase at=$ugf_name
      let count = $margins + 1
      set margins = "$&count"
      let margin = $pm_name
      if margin < $worst
        set worst = "$&margin"
      end
    end
  end
end

if $margins = 2
  echo "pm_deg = $worst"
end
.endc
.end
