laurel-rail input noise of the unity-gain follower
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice

.param vdd = 3.3

* noise analysis does not run under the KLU solver
.option sparse

vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

vin src 0 {vdd/2} ac 1
rsrc src inp 1k noisy=0

xdut vdd 0 inp out out ibias lr_amp

rload out mid 5k
cload out mid 50p

.control
noise v(out) vin lin 1 100k 100k 1
setplot noise1
let en_nv = inoise_spectrum * 1e9
print en_nv
print all > noise_sources.txt
.endc
.end
