laurel-rail follower distortion at 1 kHz
* doc/distortion.py puts the corner's models and the definition of lr_amp after this title
.include benches/reference.spice

* one lead period for the start-up, then the analysed periods; at a 100 ns step limit the deck's own floor
* is the rounding of double precision, see the floor run of the records
.param f0 = 1e3
.param lead = 1
.param periods = 2
.param tmax = 100n
* the raw file starts a hundredth of a period early, so that the analysed periods lie wholly inside it
.csparam f0 = {f0}
.csparam lead = {lead}
.csparam periods = {periods}
.csparam tmax = {tmax}
.csparam t_keep = {(lead - 0.01) / f0}
.csparam t_stop = {(lead + periods) / f0}

vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

vin src 0 sin({vdd/2} {vdd/2 - 0.2} {f0})
rsrc src inp 1k

xdut vdd 0 inp out out ibias lr_amp

rload out mid 5k
cload out mid 50p

.control
save v(src) v(out)
tran $&tmax $&t_stop $&t_keep $&tmax

let t_end = time[length(time) - 1]
if t_end < t_stop * (1 - 1e-9)
  echo "Error: the transient stopped at $&t_end s"
  quit 1
end

write thd.raw v(src) v(out)
echo "thd_window: f0 = $&f0 lead = $&lead periods = $&periods tmax = $&tmax"
.endc
.end
