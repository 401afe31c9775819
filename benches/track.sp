laurel-rail follower DC tracking over the input range
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice
.include benches/probed_amp.spice

.param vdd = 3.3
.csparam vin_low = 0.2
.csparam vin_high = {vdd - 0.2}

vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

vin src 0 {vdd/2}
rsrc src inp 1k

xdut vdd 0 inp out out ibias probed_amp

rload out mid 5k

.control
save v(inp) v(out) i(v.xdut.vctrl)
dc vin $&vin_low $&vin_high 10m
let ctrl = i(v.xdut.vctrl)
write track.raw v(inp) v(out) ctrl
.endc
.end
