laurel-rail supply current after power-up
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice

.param vdd = 3.3
.param vicm = {vdd/2}

vdd vdd 0 pwl(0 0 1u {vdd})
xref vdd ibias bench_reference

vin src 0 {vicm}
rsrc src inp 1k

xdut vdd 0 inp out out ibias lr_amp

.control
save i(vdd)
tran 10n 20u 0 50n

* a transient that stops early leaves measures of a shorter window
let t_end = time[length(time) - 1]
if t_end < 19.999u
  echo "Error: the transient stopped at $&t_end s"
  quit 1
end

meas tran idd_avg avg i(vdd) from=19u to=20u
let idd_ma = -idd_avg * 1e3
print idd_ma
.endc
.end
