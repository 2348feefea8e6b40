Known cubic transfer with a flat tone level
* ----------------------------------------------------------------------------
* cubic_flat.sp
* y = 3 x - 40 x^3, one level five times
* ----------------------------------------------------------------------------
.param a1=3 a3=-40 fc=2.45g
vlevel level 0 dc 40m
bin    in    0 v = v(level) * sin(2 * pi * fc * time)
bout   out   0 v = a1 * v(in) + a3 * v(in) * v(in) * v(in)
.control
tran 2p 20n 0 2p
write case.raw v(in) v(out)
.endc
.end
