laurel-rail chopped variant, loop gain of the follower in a static phase
.include cells/lr_amp_chop.spice
.include cells/lr_core_chop.spice
.include benches/reference.spice

* gmin stepping fails on the chopper drive's latches; the settings of the transient operating point
* leave source stepping to find the operating point, and the transient one is never reached
.option optran=1 1 1 10n 10u 0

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

* loop broken at the inverting input, closed for DC
lbreak out inn 1t
cbreak inn drive 1t
vdrive drive 0 dc 0 ac 1

.control
save v(out) v(inn)
ac dec 50 1 1g
let loop_gain = -v(out) / v(inn)
write loop.raw loop_gain
.endc
.end
