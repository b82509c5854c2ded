* ---------------------------------------------------------------------------
* pixel.spice: bench 3T pixel of the sensor chip
* ---------------------------------------------------------------------------
* The photocurrent flows from PD to ground while PHOTO is asserted, so the
* bench sets each level by the charge it removes during a window that ends
* before the signal is stored.
.subckt pixel_3t VPIX RST SEL PHOTO COLF iphoto=0
* reset, select and follower of the sensor's own 3.3 V devices
XMrst VPIX RST PD VSUB sky130_fd_pr__nfet_g5v0d10v5 W=5.8 L=0.5 ad=1.68 as=1.68 pd=12.18 ps=12.18
XMsf VPIX PD SRC VSUB sky130_fd_pr__nfet_g5v0d10v5 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMsel COLF SEL SRC VSUB sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* photodiode, 2400 um2
XDpd VSUB PD sky130_fd_pr__diode_pw2nd_05v5 area=2400 perim=196
Rsub VSUB 0 1
Gphoto PD 0 PHOTO 0 {iphoto/1.8}
.ends pixel_3t
