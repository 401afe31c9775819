* three-pole loop gain of ideal transconductance stages, for the gain margin of loop_post.py

vdrive drive 0 dc 0 ac 1

* loop broken at the inverting input as in loop.sp
lbreak out inn 1t
cbreak inn drive 1t

* inverting first stage, 1 mS into 100 kOhm and 1.6 nF
gfirst first 0 inn 0 1m
rfirst first 0 100k
cfirst first 0 1.6n

* second stage, 100 mS into 1 kOhm and 8 pF
gsecond 0 second first 0 100m
rsecond second 0 1k
csecond second 0 8p

* unity-gain third stage, 1 mS into 1 kOhm and 3.98 pF
gthird 0 out second 0 1m
rthird out 0 1k
cthird out 0 3.98p

.control
save v(out) v(inn)
ac dec 50 1 1g
let loop_gain = -v(out) / v(inn)
write loop_three.raw loop_gain
.endc
.end
