* made_up, extracted by Magic
.subckt made_up A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
L0 A B 1n
Cw0 A B 3.24e-17
.ends made_up
