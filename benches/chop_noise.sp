laurel-rail chopped variant, input noise of the follower in phase a, for the chopped estimate
.include cells/lr_amp_chop.spice
.include cells/lr_core_chop.spice
.include benches/reference.spice

* gmin stepping never finds the chopper drive's state and is skipped; where source stepping fails too, ngspice
* settles the operating point in time, and the post checks the state
.option optran=1 0 1 10n 10u 0 gminsteps=0

.param vdd = 3.3
.param vdd_dig = 1.2

* noise analysis does not run under the KLU solver
.option sparse

vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* chop held low, phase a
vchop chop_src 0 0
rchop chop_src chop 1k

vin src 0 {vdd/2} ac 1
rsrc src inp 1k noisy=0

xdut vdd 0 inp out out ibias vdd_dig chop lr_amp_chop

rload out mid 5k
cload out mid 50p

.control
op
let op_error_mv = abs(v(out) - v(src)) * 1e3
print op_error_mv

* the default chop rate, clk/32 of 8 MHz
let fchop_hz = 250e3
print fchop_hz
noise v(out) vin dec 20 1 100meg 1
setplot noise1
write chop_noise.raw all
.endc
.end
