laurel-rail saturation margins of the summing circuit and output pair
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice

.param vdd = 3.3
.param vicm = {vdd/2}

vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

vin src 0 {vicm}
rsrc src inp 1k

xdut vdd 0 inp out out ibias lr_amp

rload out mid 5k
cload out mid 50p

* benches/headroom.py replaces this section with one that lists the devices of the netlist it is given
.control
op
.endc
.end
