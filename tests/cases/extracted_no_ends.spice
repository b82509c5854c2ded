* made_up, extracted by Magic
.subckt made_up A B VSS
Cw0 A B 3.24e-17
