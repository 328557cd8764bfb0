rail_match: V33T tap error and VIN33 current of the rail divider
* ------------------------------------------------------------------------------
* rail_match.sp  V33T against 3/10 of VIN33, one mismatch sample a run
* ------------------------------------------------------------------------------
.include cells/rail_divider.spice

.param rail_level = 3.0

* Rail through 100 Ohm, the largest source resistance allowed on VIN33
vrail  rail_src 0     {rail_level}
rrail  rail_src vin33 100
xrail  vin33 0 v33t rail_divider

.control
* Tap error at 3.0 V, against the pin so that the source resistance drops out.
* One LSB is 0.9 V / 1023 at the tap.
op
let tap_error_mv = 1000*(v(v33t) - 0.3*v(vin33))
let error_lsb = tap_error_mv*1e-3*1023/0.9
echo "v33t_error_mv = $&tap_error_mv"
echo "rail_error_lsb = $&error_lsb"

* Pin current from a 3.6 V rail
alterparam rail_level = 3.6
reset
op
let current_ua = -1e6*i(vrail)
echo "rail_current_ua = $&current_ua"
.endc
.end
