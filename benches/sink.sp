sink compliance
.include ../analog/col_sink.spice
vdd avdd 0 {vdd}
vcol col 0 0.35
vbn vbn 0 0.6
vcas vcas 0 1.0
vpre pre 0 0
x1 col vbn vcas pre 0 col_sink mult=1
.control
op
print -i(vcol)
.endc
.end
