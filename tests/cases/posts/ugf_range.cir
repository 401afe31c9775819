* 57 two-pole loop gains of unequal unity-gain frequency, for ugf_range_post.py

vdrive drive 0 dc 0 ac 1
lbreak out inn 1t
cbreak inn drive 1t

* the stages of loop.cir
gfirst first 0 inn 0 1m
rfirst first 0 100k
cfirst first 0 1.6n
gsecond 0 out first 0 100m
rsecond out 0 1k
csecond out 0 8p

.control
save v(out) v(inn)

* first-stage transconductance from 0.5 mS to 2.5 mS in a golden-ratio sequence, so the lowest and
* highest fall inside the list
let points = 57
let index = 0
unset appendwrite
while index < points
  let phase = 0.3 + index * 0.6180339887
  let transconductance = (0.5 + 2 * (phase - floor(phase))) * 1m
  alter gfirst gain = $&transconductance
  ac dec 20 100 100meg
  let loop_gain = -v(out) / v(inn)
  write ugf_range.raw loop_gain
  set appendwrite
  let index = index + 1
end
.endc
.end
