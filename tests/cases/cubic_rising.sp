Known cubic transfer with a rising tone level
* ----------------------------------------------------------------------------
* cubic_rising.sp
* y = 3 x - 40 x^3, five levels rising
* ----------------------------------------------------------------------------
.param a1=3 a3=-40 fc=2.45g
vlevel level 0 pwl(0 10m 4n 10m 4.01n 20m 8n 20m 8.01n 40m 12n 40m 12.01n 60m 16n 60m 16.01n 80m 20n 80m)
bin    in    0 v = v(level) * sin(2 * pi * fc * time)
bout   out   0 v = a1 * v(in) + a3 * v(in) * v(in) * v(in)
.control
tran 2p 20n 0 2p
write case.raw v(in) v(out)
.endc
.end
