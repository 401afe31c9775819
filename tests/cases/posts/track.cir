* follower tracking and class-AB currents of ideal polynomial sources, for track_post.py

vin src 0 1.65
rsrc src inp 1k

* tracking error, a parabola of -4 mV at 1.3 V that rises to +2.48 mV at 3.1 V
eerror error 0 poly(1) inp 0 -0.62m -5.2m 2m
escale scaled 0 error 0 1
etrack out 0 poly(2) inp 0 scaled 0 0 1 1

* control currents of 22.6 uA at 0.2 V rising to 31.3 uA at 3.1 V
grise_p 0 rise_p poly(1) inp 0 10u 5u
vrise_p rise_p 0 0
grise_n 0 rise_n poly(1) inp 0 12u -2u
vrise_n rise_n 0 0

* control currents of 35.4 uA at 0.2 V falling to 26.7 uA at 3.1 V
gfall_p 0 fall_p poly(1) inp 0 30u -4u
vfall_p fall_p 0 0
gfall_n 0 fall_n poly(1) inp 0 6u 1u
vfall_n fall_n 0 0

.control
dc vin 0.2 3.1 10m
let ctrl = vrise_p#branch + vrise_n#branch
settype current ctrl
write track_rising.raw v(inp) v(out) ctrl
write track_no_ctrl.raw v(inp) v(out)

* error scaled by -0.5, so +2 mV at 1.3 V
alter escale gain = -0.5
dc vin 0.2 3.1 10m
let ctrl = vfall_p#branch + vfall_n#branch
settype current ctrl
write track_falling.raw v(inp) v(out) ctrl
.endc
.end
