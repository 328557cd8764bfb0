noise_sampler: kT/C of the X reset and of the C_s bottom plate
* ------------------------------------------------------------------------------
* noise_sampler.sp  sampled noise at X and on C_s
* ------------------------------------------------------------------------------
.include cells/boost_amp.spice
.include cells/ramp_source.spice
.include cells/ref_divider.spice
.include cells/sampler.spice
.include cells/comparator.spice
.include cells/pyramp_adc.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
vdda    vdda     0     {vdd}
vref    vref_src 0     dc {vref} ac 1
rref    vref_src vref  10
vin     vin_src  0     dc 0.6 ac 1
rin     vin_src  vin   10k
ibias   ibias    0     {ibias}
rbias   ibias    0     100meg

* ------------------------------------------------------------------------------
* Controls
* ------------------------------------------------------------------------------
* Reset phase to start with. The control section sets each phase by alter.
vrst_x  rst_x    0  {vdd}
vsel_in sel_in   0  0
vsel_lo sel_lo   0  {vdd}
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
xadc    vdda 0 vin vref ibias sel_in sel_lo sel_hi rst_x rst_ramp ped
+       trim0 trim1 trim2 trim3 trim4 trim5 trim6 0 comp pyramp_adc
ccomp   comp     0  5f

* ------------------------------------------------------------------------------
* Noise in three phases
* ------------------------------------------------------------------------------
* Each phase is integrated from 1 Hz to 100 GHz, far past every pole of the
* switches, so that the totals are the kT/C plateaus. X floats once RST_X is
* low, and its level then comes from leakage alone, which changes only the
* comparator's operating point.
.control
set wr_singlescale
set wr_vecnames
listing expand > noise_sampler_listing.txt
op
let supply = v(vdda)
set supply = "$&supply"

* X reset: RST_X and SEL_LO high, PED low
noise v(xadc.x) vref dec 10 1 100g 1
let reset = 0
let reset = onoise_total
set reset = "$&reset"
print all > noise_sampler_reset_devices.txt

* Input sampled: SEL_IN high, X released
alter vrst_x dc = 0
alter vsel_lo dc = 0
alter vsel_in dc = $supply
noise v(xadc.xsamp.bottom) vin dec 10 1 100g 1
let sample = 0
let sample = onoise_total
set sample = "$&sample"
print all > noise_sampler_input_devices.txt

* V015 on the bottom plate: SEL_LO and PED high, X released
alter vsel_in dc = 0
alter vsel_lo dc = $supply
alter vped dc = $supply
noise v(xadc.xsamp.bottom) vref dec 10 1 100g 1
let tap = 0
let tap = onoise_total
set tap = "$&tap"
print all > noise_sampler_tap_devices.txt

if $reset > 0
  if $sample > 0
    if $tap > 0
      let reset_uv = $reset*1e6
      let sample_uv = $sample*1e6
      let tap_uv = $tap*1e6
      echo "x_reset_uv = $&reset_uv"
      echo "cs_sample_uv = $&sample_uv"
      echo "v015_bottom_uv = $&tap_uv"
    else
      echo "error: no integrated noise on the bottom plate from V015"
    end
  else
    echo "error: no integrated noise on the bottom plate in the input phase"
  end
else
  echo "error: no integrated noise at X in reset"
end
.endc
.end
