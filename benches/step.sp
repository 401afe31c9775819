laurel-rail follower step response
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice

.param vdd = 3.3
.param t_rise = 1u
.param t_fall = 5u

vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* 1 V step about mid-supply, rising then falling, 10 ns edges
vin src 0 pwl(0 {vdd/2 - 0.5} {t_rise} {vdd/2 - 0.5} {t_rise + 10n} {vdd/2 + 0.5}
+ {t_fall} {vdd/2 + 0.5} {t_fall + 10n} {vdd/2 - 0.5})
rsrc src inp 1k

xdut vdd 0 inp out out ibias lr_amp

rload out mid 5k
cload out mid 50p

.control
save v(src) v(out) v(xdut.xcore.fl_top)
tran 1n 7u 0 5n

let t_end = time[length(time) - 1]
if t_end < 6.999u
  echo "Error: the transient stopped at $&t_end s"
  quit 1
end

write step.raw v(src) v(out)

* the falling slew starves the left summing branch, so fl_top falls and its recovery leaves an undershoot
meas tran fl_top_rest find v(xdut.xcore.fl_top) at=4.9u
meas tran fl_top_low min v(xdut.xcore.fl_top) from=5u to=5.5u
meas tran out_final find v(out) at=7u
meas tran out_low min v(out) from=5u to=7u
let fl_top_drop_v = fl_top_rest - fl_top_low
let undershoot_mv = (out_final - out_low) * 1e3
print fl_top_drop_v undershoot_mv
.endc
.end
