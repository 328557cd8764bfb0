* Six MOSFET lines written as Magic writes them: three mirror units on leg0,
* one drawn the other way round, two dummies with no junction area on one
* side, and one gate of another size. Written for tests/test_merge_parallel.py.
.subckt unit_array VDDA VSSA IBIAS LEG0
X0 LEG0 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=6
X1 VDDA IBIAS LEG0 VDDA sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=6
X2 LEG0 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=6
X3 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=0 ps=0 w=6 l=6
X4 VDDA VDDA VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.64703k ps=11.92434k w=6 l=6
X5 LEG0 IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8 ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=3
X6 LEG0 VSSA sky130_fd_pr__cap_mim_m3_1 l=18 w=28
Cw0 LEG0 IBIAS 1.2e-15
.ends
