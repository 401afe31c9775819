thd test tones: a 1 kHz sine with known 2nd and 3rd harmonics on ngspice's own time points
* out is 1.65 V + 1.45 V sin(1 kHz) + 1 mV sin(2 kHz, 30 deg) + 0.3 mV sin(3 kHz, 70 deg)
v1 a 0 sin(1.65 1.45 1k)
v2 b a sin(0 1m 2k 0 0 30)
v3 out b sin(0 0.3m 3k 0 0 70)
rout out 0 1k
* a pulse train into an RC that ngspice follows with short steps at each edge, so the time points are not uniform
vp p 0 pulse(0 1 0 20n 20n 13u 47u)
rp p q 1k
cp q 0 1n
.control
tran 1u 3m 0 2u
write thd_tones.raw v(out)
.endc
.end
