* ------------------------------------------------------------------------------
* rail_divider.spice  3/10 divider of the 3.3 V rail
* ------------------------------------------------------------------------------
.subckt rail_divider VIN33 VSSA V33T

* Ten equal segments, so that the tap is three tenths by matching alone. The
* ratio is not calibrated, and its mismatch goes straight into the rail
* reading.
* Each segment is 37.5 kOhm, 2.85 um by 328 um (115 squares), and puts about
* 100 fF on the body (120 fF with the capacitors high). This strip gives the
* tap a sigma of about 0.35 LSB at 3.0 V. A 1.41 um strip of the same
* resistance doubles the sigma, and a 5.73 um strip quadruples the body
* capacitance that the tap must recharge behind C_s.
* 375 kOhm in all draws 9.6 uA from a 3.6 V rail, and 11.6 uA with the
* resistors low at -40 C, where 36 kOhm segments would draw 12.1 uA, over the
* 12 uA bound.
* Only the rail end of xr10 sees the full rail, as poly over field oxide, and
* the tap stays below 1.1 V, so no transistor of the sampler sees more.
xr10 VIN33  tap9   VSSA sky130_fd_pr__res_high_po_2p85 l=328
xr9  tap9   tap8   VSSA sky130_fd_pr__res_high_po_2p85 l=328
xr8  tap8   tap7   VSSA sky130_fd_pr__res_high_po_2p85 l=328
xr7  tap7   tap6   VSSA sky130_fd_pr__res_high_po_2p85 l=328
xr6  tap6   tap5   VSSA sky130_fd_pr__res_high_po_2p85 l=328
xr5  tap5   tap4   VSSA sky130_fd_pr__res_high_po_2p85 l=328
xr4  tap4   V33T   VSSA sky130_fd_pr__res_high_po_2p85 l=328
xr3  V33T   tap2   VSSA sky130_fd_pr__res_high_po_2p85 l=328
xr2  tap2   tap1   VSSA sky130_fd_pr__res_high_po_2p85 l=328
xr1  tap1   VSSA   VSSA sky130_fd_pr__res_high_po_2p85 l=328

.ends rail_divider
