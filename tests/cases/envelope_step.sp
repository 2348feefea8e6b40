Synthetic wake-up envelope with a DC step
* ----------------------------------------------------------------------------
* envelope_step.sp
* Synthetic wake-up: tau 20 ns, DC step 0.5 V
* ----------------------------------------------------------------------------
.param ten=100n tau=20n amp=12.6m fc=2.45g
ven   en    0 pwl(0 0 {ten} 0 {ten+50p} 1.2)
vrdy  ready 0 pwl(0 0 {ten+50n} 0 {ten+50.05n} 1.2)
vin   rfin  0 sin(0 3.16m {fc})
bout  rfout 0 v = 0.3 + (time > ten ? 0.5 * (1 - exp(-(time - ten) / 10n)) : 0)
+ + amp * (time > ten ? 1 - 0.99 * exp(-(time - ten) / tau) : 0.01) * sin(2 * pi * fc * time)
bbias bias  0 v = time > ten ? 0.5 * (1 - exp(-(time - ten) / 5n)) : 0
.control
tran 5p 400n 0 5p
write case.raw v(en) v(ready) v(rfin) v(rfout) v(bias)
.endc
.end
