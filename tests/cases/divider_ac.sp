Known-answer resistive divider, gain one third
* ----------------------------------------------------------------------------
* divider_ac.sp
* Resistive divider for the gain script
* ----------------------------------------------------------------------------
vs  in  0   dc 0 ac 1
r1  in  out 100
r2  out 0   50
.control
ac dec 20 0.5e9 5e9
write case.raw
.endc
.end
