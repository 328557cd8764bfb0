* ------------------------------------------------------------------------------
* ref_divider.spice  resistor taps of the reference for V015 and VB
* ------------------------------------------------------------------------------
.subckt ref_divider VREF VSSA V015 VB

* Seven equal segments of 15 kOhm, about 10 uA from 1.05 V. Each is 2.85 um
* wide and 130.5 um long (46 squares), which halves the V015 mismatch of the
* 1.41 um strip to about 0.15 mV sigma. Every segment has the same length and
* heads, so that the taps are exact sevenths.
xr7 VREF  VB    VSSA sky130_fd_pr__res_high_po_2p85 l=130.5
xr6 VB    tap5  VSSA sky130_fd_pr__res_high_po_2p85 l=130.5
xr5 tap5  tap4  VSSA sky130_fd_pr__res_high_po_2p85 l=130.5
xr4 tap4  tap3  VSSA sky130_fd_pr__res_high_po_2p85 l=130.5
xr3 tap3  tap2  VSSA sky130_fd_pr__res_high_po_2p85 l=130.5
xr2 tap2  V015  VSSA sky130_fd_pr__res_high_po_2p85 l=130.5
xr1 V015  VSSA  VSSA sky130_fd_pr__res_high_po_2p85 l=130.5

.ends ref_divider
