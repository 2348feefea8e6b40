Known-answer matched divider, noise factor 6
* ----------------------------------------------------------------------------
* divider_noise.sp
* Matched divider behind a noiseless source, F = 6
* ----------------------------------------------------------------------------
.temp 16.85
vs  src 0   dc 0 ac 1
rs  src in  50 noisy=0
r1  in  out 50
r2  out 0   50
.control
noise v(out) vs dec 20 0.5e9 5e9
setplot noise1
write case.raw
.endc
.end
