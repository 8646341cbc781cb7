* Hand-written netlist in the form Magic extracts: four fingers of one NMOS, one of them the other way
* round, a finger with another gate, a shorted dummy, a resistor and wiring capacitors.
.subckt fingers D G S B G2
X0 D G S B sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
Cw0 D S 3e-15
X1 S G D B sg13_hv_nmos ad=3p pd=7u as=4p ps=8u w=5u l=0.45u pre_layout=0
X2 D G S B sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X3 D G2 S B sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u pre_layout=0
X4 D G S B sg13_hv_nmos ad=1p pd=5u as=2p ps=6u w=5u l=0.45u
+ pre_layout=0
X5 B B B B sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=1u l=0.45u pre_layout=0
X6 D S B rppd l=10u w=0.5u b=0
Cw1 G B 1e-15
.ends
