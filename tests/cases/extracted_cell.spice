* made_up, extracted by Magic
.subckt made_up A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
X1 A VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 B A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.9 pd=4.9
+ as=0.45 ps=2.45 w=2 l=0.5
Cw0 A B 3.24e-17
Cw1 A VSS 1.5f
Rsubstrate VSS 0 1m
.ends made_up
