* first-order step responses with a different time constant per edge, for step_post.py

* the 1 V pattern of step.sp split into its rising and its falling edge
vrise rise 0 pwl(0 1.15 1u 1.15 1.01u 2.15)
vfall fall 0 pwl(0 0 5u 0 5.01u -1)
esrc src 0 poly(2) rise 0 fall 0 0 1 1

* each edge through its own rc low-pass, then summed again
rrise rise slow_rise 1k
crise slow_rise 0 300p
rfall fall slow_fall 1k
cfall slow_fall 0 120p
eout out 0 poly(2) slow_rise 0 slow_fall 0 0 1 1

.control
save v(src) v(out)

* rise 300 ns, fall 120 ns
tran 1n 7u 0 5n
write step_rise_slow.raw v(src) v(out)

* rise 100 ns, fall 150 ns
alter crise 100p
alter cfall 150p
tran 1n 7u 0 5n
write step_fall_slow.raw v(src) v(out)

* falling first, then rising
alter @vrise[pwl] = [ 0 2.15 1u 2.15 1.01u 1.15 ]
alter @vfall[pwl] = [ 0 0 5u 0 5.01u 1 ]
tran 1n 7u 0 5n
write step_reversed.raw v(src) v(out)

* rising, falling at 3 us and rising again
alter @vrise[pwl] = [ 0 1.15 1u 1.15 1.01u 2.15 ]
alter @vfall[pwl] = [ 0 0 3u 0 3.01u -1 5u -1 5.01u 0 ]
tran 1n 7u 0 5n
write step_double.raw v(src) v(out)

* no step at all
alter @vrise[pwl] = [ 0 1.15 1u 1.15 1.01u 1.15 ]
alter @vfall[pwl] = [ 0 0 5u 0 5.01u 0 ]
tran 1n 7u 0 5n
write step_flat.raw v(src) v(out)
.endc
.end
