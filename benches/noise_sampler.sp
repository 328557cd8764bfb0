noise_sampler: noise of the charge on X at its release
* ------------------------------------------------------------------------------
* noise_sampler.sp  charge frozen on X at its release
* ------------------------------------------------------------------------------
.include cells/boost_amp.spice
.include cells/ramp_source.spice
.include cells/ref_divider.spice
.include cells/rail_divider.spice
.include cells/sampler.spice
.include cells/comparator.spice
.include cells/pyramp_adc.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdda    vdda     0     {vdd}
vref    vref_src 0     {vref}
rref    vref_src vref  10
vin     vin_src  0     dc 0.6 ac 1
rin     vin_src  vin   10k
ibias   ibias    0     {ibias}
rbias   ibias    0     100meg

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* The last period before X is released: X reset, the C_s bottom plate on VIN,
* C_ped on V015 and RAMP held at ground
vrst_x  rst_x    0  {vdd}
vsel_in sel_in   0  {vdd}
vsel_lo sel_lo   0  0
vsel_hi sel_hi   0  0
vped    ped      0  0
vrst_rp rst_ramp 0  {vdd}

* Trim 72
rtrim0  0        trim0  1k
rtrim1  0        trim1  1k
rtrim2  0        trim2  1k
rtrim3  vdda     trim3  1k
rtrim4  0        trim4  1k
rtrim5  0        trim5  1k
rtrim6  vdda     trim6  1k

* ------------------------------------------------------------------------------
* Analog top
* ------------------------------------------------------------------------------
* VIN33 is grounded and its leg is off, as on a chip without the rail
xadc    vdda 0 vin 0 vref ibias sel_in sel_lo sel_hi 0 rst_x rst_ramp ped
+       trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 0 0 0 comp pyramp_adc
ccomp   comp     0  5f

* ------------------------------------------------------------------------------
* Noise of the nodes that share X's charge
* ------------------------------------------------------------------------------
* X's charge over its capacitance is v(X) less each coupled node times its
* gain into X. The noise of each node and of each pair difference gives the
* covariances from which that combination is formed with any gains. The
* comparator's input device couples its tail node to X through its gate. Each
* run is integrated from 1 Hz to 100 GHz, far past every pole of the switches,
* so that the totals are the plateaus of the sampled noise.
.control
set wr_singlescale
set wr_vecnames
listing expand > noise_sampler_listing.txt
set nodes = ( xadc.x xadc.xsamp.bottom xadc.ramp xadc.xsamp.pedestal xadc.xcomp.tail )
set labels = ( x bottom ramp pedestal tail )

* C_s as four of its units, and the tail's coupling capacitance to X
op
let cs_pf = 4e12*@c.xadc.xsamp.xcs1.c1[capacitance]
let tail_cgs_ff = 1e15*abs(@m.xadc.xcomp.xinp.msky130_fd_pr__nfet_01v8_lvt[cgs])
echo "cs_pf = $&cs_pf"
echo "tail_cgs_ff = $&tail_cgs_ff"

* An error line refuses the whole log, so each total is printed as it comes.
* The counters are shell variables, because each noise run makes a new plot
* that hides the vectors of the last.
set i = 1
while $i <= $#nodes
  noise v($nodes[$i]) vin dec 10 1 100g 1
  let total = 0
  let total = onoise_total
  if $i = 1
    print all > noise_sampler_devices.txt
  end
  if total > 0
    let microvolts = total*1e6
    echo "noise_$labels[$i]_uv = $&microvolts"
  else
    echo "error: no integrated noise at $nodes[$i]"
  end
  let next = $i + 1
  set i = "$&next"
end

set i = 1
while $i <= $#nodes
  let next = $i + 1
  set j = "$&next"
  while $j <= $#nodes
    noise v($nodes[$i],$nodes[$j]) vin dec 10 1 100g 1
    let total = 0
    let total = onoise_total
    if total > 0
      let microvolts = total*1e6
      echo "noise_$labels[$i]_$labels[$j]_uv = $&microvolts"
    else
      echo "error: no integrated noise between $nodes[$i] and $nodes[$j]"
    end
    let next = $j + 1
    set j = "$&next"
  end
  let next = $i + 1
  set i = "$&next"
end
.endc
.end
