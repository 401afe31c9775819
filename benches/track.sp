laurel-rail follower DC tracking over the input range
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice

.param vdd = 3.3
.csparam vin_low = 0.2
.csparam vin_high = {vdd - 0.2}

vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

vin src 0 {vdd/2}
rsrc src inp 1k

xdut vdd 0 inp out out ibias lr_amp

rload out mid 5k

.control
save v(inp) v(out) @n.xdut.xcore.xab.xcp.nsg13_hv_pmos[ids] @n.xdut.xcore.xab.xcn.nsg13_hv_nmos[ids]
dc vin $&vin_low $&vin_high 10m
let ctrl_p = @n.xdut.xcore.xab.xcp.nsg13_hv_pmos[ids]
let ctrl_n = @n.xdut.xcore.xab.xcn.nsg13_hv_nmos[ids]
write track.raw v(inp) v(out) ctrl_p ctrl_n
.endc
.end
