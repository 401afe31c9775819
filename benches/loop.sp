laurel-rail loop gain of the unity-gain follower
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice
.include benches/probed_amp.spice

.param vdd = 3.3
.param vicm = {vdd/2}

* supply and reference
vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* input through the source resistance
vin src 0 {vicm}
rsrc src inp 1k

xdut vdd 0 inp inn out ibias probed_amp

* load
rload out mid 5k
cload out mid 50p

* loop broken at the inverting input, closed for DC
lbreak out inn 1t
cbreak inn drive 1t
vdrive drive 0 dc 0 ac 1

.control
save v(out) v(inn) i(v.xdut.vdnl) i(v.xdut.vdnr) i(v.xdut.vdpl) i(v.xdut.vdpr)
ac dec 50 1 1g
let loop_gain = -v(out) / v(inn)
write loop.raw loop_gain

* gm_in from the differential drain currents of both pairs, at the operating point of the ac analysis;
* 100 kHz, because at 1 Hz the fold nodes swing by volts and the pairs' output conductance hides a fifth of gm
ac lin 1 100k 100k
let gm_n = mag(i(v.xdut.vdnl) - i(v.xdut.vdnr)) / mag(v(inn))
let gm_p = mag(i(v.xdut.vdpl) - i(v.xdut.vdpr)) / mag(v(inn))
let gm_in_us = (gm_n + gm_p) * 1e6
print gm_in_us
.endc
.end
