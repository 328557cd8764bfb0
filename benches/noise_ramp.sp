noise_ramp: current noise of the ramp source into RAMP
* ------------------------------------------------------------------------------
* noise_ramp.sp  ramp current noise spectrum at trim 72
* ------------------------------------------------------------------------------
.include cells/boost_amp.spice
.include cells/ramp_source.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
vdda    vdda      0  {vdd}
ibias   ibias     0  0
rbias   ibias     0  100meg

* IBIAS is sunk as the chip sinks it, by an NMOS mirror of a noiseless 1 uA
* reference, so that the bias current's noise reaches the ramp. Each side is
* 1024 um2, where the mirror's flicker noise is small against its white
* noise (a 16 um2 side adds 2.5 times as much over the ramp at tt). The
* ideal source is off until the second run, which takes the ramp source
* alone.
iref    vdda      nref   {ibias}
xnref   nref      nref   0  0  sky130_fd_pr__nfet_01v8 w=4 l=16 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnsink  ibias     nref   0  0  sky130_fd_pr__nfet_01v8 w=4 l=16 m=16 mult=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Trim 72 and reset off, each through 1 kOhm
* ------------------------------------------------------------------------------
rtrim0  0         trim0  1k
rtrim1  0         trim1  1k
rtrim2  0         trim2  1k
rtrim3  vdda      trim3  1k
rtrim4  0         trim4  1k
rtrim5  0         trim5  1k
rtrim6  vdda      trim6  1k
rrst    0         rst    1k

* ------------------------------------------------------------------------------
* Ramp source with RAMP held at 0.5 V
* ------------------------------------------------------------------------------
* RAMP is forced, so C_ramp is left out. The cascode's output resistance is
* far above the impedance of C_ramp at every frequency that counts, so the
* short-circuit current is the current that charges C_ramp. FTRIM0..2 and
* KICK are held low.
xdut    vdda 0 ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 0 0 0 rst ramp gb gb
+       ibcmp ramp_source
vramp   ramp      0  dc 0.5 ac 1
xcmpb   ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The current into RAMP as a voltage, 1 V for each ampere
hsense  isense    0  vramp 1

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------
* Each spectrum goes to its own file for the integral over the ramp time, with
* the mirror sinking IBIAS (noise_ramp_spectrum.txt) and with the ideal source
* (noise_ramp_source_spectrum.txt). Every device's integrated contribution and
* the expanded netlist are written too, so that a poly resistor that ngspice
* has made silent can be found.
.control
set wr_singlescale
set wr_vecnames
listing expand > noise_ramp_listing.txt

op
let ramp_ua = i(vramp)*1e6
let bias_amps = @iref[dc]
set ramp_ua = "$&ramp_ua"
set bias_amps = "$&bias_amps"

noise v(isense) vramp dec 10 0.1 1g 1
let total = 0
let total = onoise_total
set total = "$&total"
print all > noise_ramp_devices.txt
setplot noise1
let density = onoise_spectrum
wrdata noise_ramp_spectrum.txt density
let points = length(density)
set points = "$&points"

* Ramp source alone
alter iref dc = 0
alter ibias dc = $bias_amps
op
let source_ua = i(vramp)*1e6
set source_ua = "$&source_ua"

noise v(isense) vramp dec 10 0.1 1g 1
let source_total = 0
let source_total = onoise_total
set source_total = "$&source_total"
print all > noise_ramp_source_devices.txt
setplot noise3
let density = onoise_spectrum
wrdata noise_ramp_source_spectrum.txt density
let source_points = length(density)
set source_points = "$&source_points"

if $points < 100
  echo "error: the ramp noise spectrum has $points points"
end
if $source_points < 100
  echo "error: the ramp source's own spectrum has $source_points points"
end
if $total > 0
  if $source_total > 0
    let total_na = $total*1e9
    let source_na = $source_total*1e9
    echo "ramp_ua = $ramp_ua"
    echo "source_ua = $source_ua"
    echo "ramp_noise_na = $&total_na"
    echo "source_noise_na = $&source_na"
  else
    echo "error: no integrated noise of the ramp source alone"
  end
else
  echo "error: no integrated ramp current noise"
end
.endc
.end
