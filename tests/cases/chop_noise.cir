* resistor noise placed like the devices of lr_amp_chop, for chop_noise_post.py

* a resistor whose noise adds to the chain from lo to hi with the given gain, and whose current
* idc adds flicker noise of kf (idc r)^2 / f
.subckt unit lo hi r=1k gain=1 idc=0
r1 tap 0 flicker r={r}
i1 0 tap dc {idc}
e1 hi lo tap 0 {gain}
.ends
.model flicker r kf=2e-11 af=2

* input pairs, 4 kOhm with 1 V across xn1
.subckt lr_input lo hi
xn1 lo a unit r=2k idc=0.5m
xn2 a b unit r=1k
xp1 b hi unit r=1k
.ends

* summing circuit, worth 2.5 kOhm in xtl and xbl, the cascodes 1.75 kOhm with 10 mV across xpcl
.subckt lr_summing lo hi
xtl lo a unit r=500
xbl a b unit r=500 gain=2
xpcl b c unit r=1k idc=10u
xpcr c d unit r=250
xncl d e unit r=250
xncr e hi unit r=250
.ends

.subckt lr_chop_in lo hi
xsw1 lo hi unit r=300
.ends

.subckt lr_chop_fold lo hi
xsw1 lo hi unit r=150
.ends

.subckt lr_classab lo hi
xm1 lo hi unit r=2k
.ends

.subckt lr_output lo hi
xm1 lo hi unit r=1k
.ends

.subckt lr_core_chop lo hi
xchin lo a lr_chop_in
xin a b lr_input
xchfold b c lr_chop_fold
xsum c d lr_summing
xab d e lr_classab
xout e hi lr_output
.ends

.subckt lr_bias lo hi
xm5 lo hi unit r=2.5k
.ends

.subckt lr_chop_drive lo hi
xin1 lo hi unit r=100
.ends

.subckt lr_amp_chop lo hi
xcore lo a lr_core_chop
xbias a b lr_bias
xdrive b hi lr_chop_drive
.ends

.param fchop = 250k
.csparam fchop_hz = {fchop}

* noise analysis does not run under the KLU solver
.option sparse

* a gain of 4 and a pole at 1 MHz after the amplifier, so the gain to the output changes over the sweep
vin src 0 dc 0 ac 1
rsrc src inp 1k noisy=0
ein chain 0 inp 0 1
xdut chain sum lr_amp_chop
eout amplified 0 sum 0 4
rpole amplified out 1k noisy=0
cpole out 0 159.1549p

.control
set num_threads=1
print fchop_hz
* the follower error that the real deck prints from its operating point
let op_error_mv = 0.012
print op_error_mv
noise v(out) vin dec 20 1 100meg 1
setplot noise1
write chop_noise.raw all
.endc
.end
