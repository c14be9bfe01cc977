stress netlist with two levels
.subckt inner a b g vb
XM1 a g b vb sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 b g vdd_local a sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inner
.subckt outer p q gate
X1 p mid gate 0 inner
X2 mid q gate p inner
.ends outer
Xdut in out ctl outer
Xother in out ctl outer
.end
