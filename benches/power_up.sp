laurel-rail follower recovery from power-up and a supply dip
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice

.param vdd = 3.3
.param vdip = 2.0
.param vicm = {vdd/2}
.param handover = 0

* ramp from 0 V, dip to 2.0 V for 10 us, back at 17 us
vdd vdd 0 pwl(0 0 1u {vdd} 5u {vdd} 6u {vdip} 16u {vdip} 17u {vdd})
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* input at vicm, or in a pair hand-over: on the nmos switch reference for handover = -1, on the pmos one for 1
bin src 0 v = {handover} < 0 ? v(xdut.vswn) : {handover} > 0 ? v(xdut.vswp) : {vicm}
rsrc src inp 1k

xdut vdd 0 inp out out ibias lr_amp

rload out mid 5k
cload out mid 50p

.control
save v(inp) v(out)
tran 10n 20u 0 50n

let t_end = time[length(time) - 1]
if t_end < 19.999u
  echo "Error: the transient stopped at $&t_end s"
  quit 1
end

let error = abs(v(out) - v(inp))
let error_mv = error[length(error) - 1] * 1e3
let input_v = v(inp)[length(time) - 1]
print error_mv input_v
.endc
.end
