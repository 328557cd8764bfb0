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
ibias   ibias     0  {ibias}
rbias   ibias     0  100meg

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
* short-circuit current is the current that charges C_ramp.
xdut    vdda 0 ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 rst ramp gb gb
+       ibcmp ramp_source
vramp   ramp      0  dc 0.5 ac 1
xcmpb   ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* The current into RAMP as a voltage, 1 V for each ampere
hsense  isense    0  vramp 1

* ------------------------------------------------------------------------------
* Noise
* ------------------------------------------------------------------------------
* The spectrum goes to noise_ramp_spectrum.txt for the integral over the ramp
* time. Every device's integrated contribution goes to noise_ramp_devices.txt
* and the expanded netlist to noise_ramp_listing.txt, so that a poly resistor
* that ngspice has made silent can be found.
.control
set wr_singlescale
set wr_vecnames
listing expand > noise_ramp_listing.txt

op
let ramp_ua = i(vramp)*1e6
set ramp_ua = "$&ramp_ua"

noise v(isense) vramp dec 10 0.1 1g 1
let total = 0
let total = onoise_total
set total = "$&total"
print all > noise_ramp_devices.txt
setplot noise1
let density = onoise_spectrum
wrdata noise_ramp_spectrum.txt density
let points = length(density)

if points < 100
  echo "error: the ramp noise spectrum has $&points points"
else
  if $total > 0
    let total_na = $total*1e9
    let low_fa = density[0]*1e15
    let high_fa = density[points - 1]*1e15
    echo "ramp_ua = $ramp_ua"
    echo "ramp_noise_na = $&total_na"
    echo "ramp_density_low_fa = $&low_fa"
    echo "ramp_density_high_fa = $&high_fa"
  else
    echo "error: no integrated ramp current noise"
  end
end
.endc
.end
