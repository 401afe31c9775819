* two-pole loop gain of ideal transconductance stages, for loop_post.py

vdrive drive 0 dc 0 ac 1

* loop broken at the inverting input as in loop.sp
lbreak out inn 1t
cbreak inn drive 1t

* inverting first stage, 1 mS into 100 kOhm and 1.6 nF
gfirst first 0 inn 0 1m
rfirst first 0 100k
cfirst first 0 1.6n

* second stage, 100 mS into 1 kOhm and 8 pF
gsecond 0 out first 0 100m
rsecond out 0 1k
csecond out 0 8p

.control
save v(out) v(inn)
ac dec 50 1 1g
let loop_gain = -v(out) / v(inn)
write loop.raw loop_gain

* first stage made non-inverting, so the loop gain is negative at DC
alter gfirst gain = -1m
ac dec 50 1 1g
let loop_gain = -v(out) / v(inn)
write loop_inverted.raw loop_gain
.endc
.end
