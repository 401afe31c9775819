laurel-rail output quiescent current after power-up
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice
.include benches/probed_amp.spice

.param vdd = 3.3

vdd vdd 0 pwl(0 0 1u {vdd})
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

vin src 0 {vdd/2}
rsrc src inp 1k

xdut vdd 0 inp out out ibias probed_amp

rload out mid 5k
cload out mid 50p

.control
save i(v.xdut.viq)
tran 10n 20u 0 50n

let t_end = time[length(time) - 1]
if t_end < 19.999u
  echo "Error: the transient stopped at $&t_end s"
  quit 1
end

let ids_out = i(v.xdut.viq)
let iq_ua = abs(ids_out[length(ids_out) - 1]) * 1e6
print iq_ua
.endc
.end
