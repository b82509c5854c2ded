* ---------------------------------------------------------------------------
* line.spice: panel column line, bump and pad
* ---------------------------------------------------------------------------

* one twentieth of 169 mm at 0.2 fF/um and 5.9 kohm
.subckt line_section A B
Ca A 0 845f
R1 A B 295
Cb B 0 845f
.ends line_section

.subckt column_line FAR NEAR
X1  FAR n1  line_section
X2  n1  n2  line_section
X3  n2  n3  line_section
X4  n3  n4  line_section
X5  n4  n5  line_section
X6  n5  n6  line_section
X7  n6  n7  line_section
X8  n7  n8  line_section
X9  n8  n9  line_section
X10 n9  n10 line_section
X11 n10 n11 line_section
X12 n11 n12 line_section
X13 n12 n13 line_section
X14 n13 n14 line_section
X15 n14 n15 line_section
X16 n15 n16 line_section
X17 n16 n17 line_section
X18 n17 n18 line_section
X19 n18 n19 line_section
X20 n19 NEAR line_section
.ends column_line

* bump to the macro, with the macro's own pad
.subckt bump CHIP PIN
Cchip CHIP 0 50f
Rbump CHIP PIN 0.1
Cpad  PIN  0   0.3p
.ends bump
