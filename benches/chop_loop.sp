laurel-rail chopped variant, loop gain of the follower in a static phase
.include cells/lr_amp_chop.spice
.include cells/lr_core_chop.spice
.include benches/reference.spice

.param vdd = 3.3
.param vdd_dig = 1.2
.param vicm = {vdd/2}
.param phase = 0

* supplies and reference
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* chop held low for phase a, high for phase b
vchop chop_src 0 {phase * vdd_dig}
rchop chop_src chop 1k

* input through the source resistance
vin src 0 {vicm}
rsrc src inp 1k

xdut vdd 0 inp inn out ibias vdd_dig chop lr_amp_chop

* load
rload out mid 5k
cload out mid 50p

* loop opened by a series source at the inverting input, whose impedance is a gate, against the output's few
* ohms; a 1 TH break would leave the transient operating point far from the closed loop's state
vinject inn out dc 0 ac 1

.control
save v(out) v(inn) v(src)

* gmin stepping is skipped, and where source stepping loses the chopper drive ngspice settles the operating
* point in a transient, which the closed follower loop allows and the post checks. That transient ramps every
* source up from 0 V over its first 2 us, since with the supplies switched on at once it stopped with a time
* step too small at ff_cold in phase b. The optran command sets the ramp because .option optran ignores it.
optran 1 0 1 10n 10u 2u
op
let op_error_mv = abs(v(out) - v(src)) * 1e3
print op_error_mv
ac dec 50 1 1g
let loop_gain = -v(out) / v(inn)
write loop.raw loop_gain
.endc
.end
