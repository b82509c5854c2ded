cds_ratio: gain ratio Cs/Cr of the sampling array
* ---------------------------------------------------------------------------
* cds_ratio.sp: Cs over Cr of col_cds from two charge-sharing steps
* ---------------------------------------------------------------------------
.include ../analog/col_cds.spice

* X floats on a high resistance; each instance steps one plate by 1 V
vstep step 0 pwl(0 0 1n 0 2n 1 30n 1)
Xs step 0    xs col_cds
Xr 0    step xr col_cds
Rxs xs 0 1g
Rxr xr 0 1g

.control
set num_threads=1
save v(xs) v(xr)
tran 0.1n 30n

* X moves by Cs/C_X for a COL step and by Cr/C_X for a RAMP step
meas tran xs_step find v(xs) at=20n
meas tran xr_step find v(xr) at=20n
let error = 100 * (xs_step / xr_step - 1)
echo "cs_cr_error_pct = $&error"
.endc
.end
