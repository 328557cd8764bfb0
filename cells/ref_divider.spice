* ------------------------------------------------------------------------------
* ref_divider.spice  resistor taps of the reference for V015 and VB
* ------------------------------------------------------------------------------
.subckt ref_divider VREF VSSA V015 VB

* Seven equal segments, 15 kOhm each (about 10 uA from 1.05 V). The 1.41 um
* width holds the segment mismatch to about 0.2%, and every segment has the
* same length and heads so that the taps are exact sevenths.
xr7 VREF   VB     VSSA sky130_fd_pr__res_high_po_1p41 l=64
xr6 VB     tap5   VSSA sky130_fd_pr__res_high_po_1p41 l=64
xr5 tap5   tap4   VSSA sky130_fd_pr__res_high_po_1p41 l=64
xr4 tap4   tap3   VSSA sky130_fd_pr__res_high_po_1p41 l=64
xr3 tap3   tap2   VSSA sky130_fd_pr__res_high_po_1p41 l=64
xr2 tap2   V015   VSSA sky130_fd_pr__res_high_po_1p41 l=64
xr1 V015   VSSA   VSSA sky130_fd_pr__res_high_po_1p41 l=64

.ends ref_divider
