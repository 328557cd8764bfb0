noise_comparator: comparator input noise at X over the preamp bandwidth
* ------------------------------------------------------------------------------
* noise_comparator.sp  comparator noise at its trip point
* ------------------------------------------------------------------------------
.include cells/boost_amp.spice
.include cells/ramp_source.spice
.include cells/ref_divider.spice
.include cells/sampler.spice
.include cells/comparator.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdda    vdda     0     {vdd}
vref    vref_src 0     {vref}
rref    vref_src vref  10
vin     vin_src  0     0.6
rin     vin_src  vin   10k
ibias   ibias    0     {ibias}
rbias   ibias    0     100meg

* ------------------------------------------------------------------------------
* Conversion phase
* ------------------------------------------------------------------------------
* X released, C_s bottom plate on V015, C_ped on ground, ramp running
vrst_x  rst_x    0  0
vsel_in sel_in   0  0
vsel_lo sel_lo   0  {vdd}
vsel_hi sel_hi   0  0
vsel_hv sel_hv   0  0
vped    ped      0  {vdd}
rrst    0        rst_ramp  1k

* ------------------------------------------------------------------------------
* Ramp source, trim 72, with RAMP held at 0.5 V
* ------------------------------------------------------------------------------
* The ramp source biases the comparator through IBCMP. RAMP is held by a
* source, so the ramp's own noise stays out of this bench.
rtrim0  0        trim0  1k
rtrim1  0        trim1  1k
rtrim2  0        trim2  1k
rtrim3  vdda     trim3  1k
rtrim4  0        trim4  1k
rtrim5  0        trim5  1k
rtrim6  vdda     trim6  1k
xramp   vdda 0 ibias trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 0 0 0 rst_ramp ramp
+       gate gate ib ramp_source
vramp   ramp     0  dc 0.5 ac 1

* ------------------------------------------------------------------------------
* Blocks and the top's wire loads
* ------------------------------------------------------------------------------
xdiv    vref 0 v015 vb ref_divider
* No rail on this bench: VIN33 is taken as grounded on an unused input, so
* V33T sits on VSSA
xs      vdda 0 vin v015 vref 0 vb ramp x sel_in sel_lo sel_hi sel_hv rst_x ped
+       sampler
xc      vdda 0 x vb ib out comparator
cout    out   0  5f
cw_x    x     0  15f
cw_vb   vb    0  30f
cw_v015 v015  0  30f
cw_comp out   0  10f

* ------------------------------------------------------------------------------
* Trip-point loop
* ------------------------------------------------------------------------------
* A slow integrator holds OUT at mid-supply by moving X through 1 TOhm, which
* also carries the reset switch's leakage. Its crossover is near 5 mHz and
* the resistor is noiseless, so neither shows above 1 Hz.
vmid    mid      0  {vdd/2}
gloop   fb       0  out mid 1u
cloop   fb       0  1
rloop   fb       x  1e12 noisy=0

* ------------------------------------------------------------------------------
* Noise at the preamp output
* ------------------------------------------------------------------------------
* The preamp output noise is integrated from 1 Hz to 10 GHz and divided by the
* preamp gain from X at 1 kHz, which refers it to X over the preamp's own noise
* bandwidth. At 38 uV/ns the preamp pole sets the band that the trip sees, and
* 1 Hz stands for a record of about a second of conversions.
.control
set wr_singlescale
set wr_vecnames
listing expand > noise_comparator_listing.txt

op
let out_v = v(out)
let miss = abs(v(out) - v(vdda)/2)
let offset_mv = (v(x) - v(vb))*1000
let stage1_v = v(xc.stage1)
set out_v = "$&out_v"
set miss = "$&miss"
set offset_mv = "$&offset_mv"
set stage1_v = "$&stage1_v"

noise v(xc.stage1) vramp dec 20 1 10g 1
let total = 0
let total = onoise_total
set total = "$&total"
print all > noise_comparator_devices.txt
setplot noise1
let density = onoise_spectrum
wrdata noise_comparator_spectrum.txt density

* Whole chain to OUT, for comparison
noise v(out) vramp dec 20 1 10g
let chain = 0
let chain = onoise_total
set chain = "$&chain"

ac lin 1 1k 1k
let preamp_gain = 0
let chain_gain = 0
let x_gain = 0
let preamp_gain = mag(v(xc.stage1))/mag(v(x))
let chain_gain = mag(v(out))/mag(v(x))
let x_gain = mag(v(x))

* Figures only when every check has passed
set failed = 0
if $miss > 0.1
  echo "error: the trip-point loop left OUT at $out_v V"
  set failed = 1
end
if $total <= 0
  echo "error: no integrated noise at the preamp output"
  set failed = 1
end
if preamp_gain <= 1
  echo "error: preamp gain from X of $&preamp_gain"
  set failed = 1
end
if chain_gain <= preamp_gain
  echo "error: gain to OUT of $&chain_gain, under the preamp's"
  set failed = 1
end

if $failed = 0
  let stage1_noise_uv = $total*1e6
  let x_noise_uv = $total/preamp_gain*1e6
  let ramp_noise_uv = x_noise_uv/x_gain
  let chain_x_noise_uv = $chain/chain_gain*1e6
  echo "offset_mv = $offset_mv"
  echo "stage1_v = $stage1_v"
  echo "preamp_gain = $&preamp_gain"
  echo "chain_gain = $&chain_gain"
  echo "x_gain_ramp = $&x_gain"
  echo "stage1_noise_uv = $&stage1_noise_uv"
  echo "x_noise_uv = $&x_noise_uv"
  echo "chain_x_noise_uv = $&chain_x_noise_uv"
  echo "ramp_noise_uv = $&ramp_noise_uv"
end
.endc
.end
