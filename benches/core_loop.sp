laurel-rail loop gain of the follower on the drawn core
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include cells/lr_bias.spice
.include benches/reference.spice

.param vdd = 3.3
.param vicm = {vdd/2}

* supply and reference
vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* input through the source resistance
vin src 0 {vicm}
rsrc src inp 1k

xdut vdd 0 inp inn out ibias lr_amp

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
