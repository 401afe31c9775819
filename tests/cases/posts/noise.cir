* resistor noise placed like the devices of the amplifier, for noise_post.py

* a resistor whose thermal noise adds to the chain from lo to hi with the given gain
.subckt unit lo hi r=1k gain=1
r1 tap 0 {r}
e1 hi lo tap 0 {gain}
.ends

* input pairs, 7.5 kOhm in all
.subckt input lo hi
xn1 lo a unit r=1k
xn2 a b unit r=1k
xnb1 b c unit r=250
xnb2 c d unit r=250
xp1 d e unit r=2k
xp2 e f unit r=2k
xpb1 f g unit r=500
xpb2 g hi unit r=500
.ends

* summing stage, worth 7 kOhm at unity gain
.subckt summing lo hi
xbl lo a unit r=3k
xbr a b unit r=1.5k
xkl b hi unit r=625 gain=2
.ends

* class-AB, output and bias, 5.5 kOhm
.subckt core lo hi
xin lo a input
xsum a b summing
xab b c unit r=2k
xout c hi unit r=1k
.ends

.subckt dut lo hi
xcore lo a core
xbias a hi unit r=2.5k
.ends

vin src 0 dc 0 ac 1
rsrc src inp 1k noisy=0
ein chain 0 inp 0 1
xdut chain sum dut
eout out 0 sum 0 1
rload out 0 5k

.control
* signoff runs the benches with numdgt=10, so the file is written at that precision
set numdgt=10
noise v(out) vin lin 1 100k 100k 1
setplot noise1
let en_nv = inoise_spectrum * 1e9
print en_nv
print all > noise_sources.txt
.endc
.end
