ref_match: V015 tap error of the reference divider
* ------------------------------------------------------------------------------
* ref_match.sp  V015 against VREF/7, one mismatch sample a run
* ------------------------------------------------------------------------------
.include cells/ref_divider.spice

vref   vref_src 0 {vref}
rvref  vref_src vref 10
xdiv   vref 0 v015 vb ref_divider

.control
op
let tap_error_mv = 1000 * (v(v015) - v(vref) / 7)
let vb_error_mv  = 1000 * (v(vb) - 6 * v(vref) / 7)

* the 0.30 V code moves by 1023 (0.30 - 1.05) / 0.9^2 LSB for each volt of tap error
let code_error_lsb = tap_error_mv * 1e-3 * 1023 * (0.30 - 1.05) / 0.81
echo "v015_error_mv = $&tap_error_mv"
echo "vb_error_mv = $&vb_error_mv"
echo "divider_error_lsb = $&code_error_lsb"
.endc
.end
