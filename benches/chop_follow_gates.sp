laurel-rail chopped follower with the routed clock logic on transistors
.include cells/lr_amp_chop.spice
.include cells/lr_core_chop.spice
.include benches/reference.spice
.include build/logic/lr_chop_clock_gates.spice

* gmin stepping never finds the chopper drive's state and is skipped; where source stepping fails too, ngspice
* settles the operating point in time, and the post checks the state
.option optran=1 0 1 10n 10u 0 gminsteps=0

* the KLU solver runs the logic's 1500 devices about a fifth faster, and the figures agree with the default
* solver's within 10 nV
.option klu

.param vdd = 3.3
.param vdd_dig = 1.2
.param vicm = {vdd/2}

* supplies and reference
vdd vdd 0 {vdd}
vdig vdd_dig 0 {vdd_dig}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

* 8 MHz clock, chopping at clk/32
* reset is held through the operating point, so every flip-flop starts cleared, and released before the first
* clock edge; the first rising chop edge then follows at 2.3 us
vclk clk 0 pulse(0 {vdd_dig} 50n 1n 1n 61.5n 125n)
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd_dig})
ven chop_en 0 {vdd_dig}
vsync sync 0 0
vrate1 rate1 0 0
vrate0 rate0 0 {vdd_dig}

* clock logic from the flow's gate-level netlist, its output buffer driving the chopper drive
xlogic vdd_dig 0 clk rst_n chop_en sync rate1 rate0 chop lr_chop_clock_gates

* input through the source resistance
vin src 0 {vicm}
rsrc src inp 1k

xdut vdd 0 inp out out ibias vdd_dig chop lr_amp_chop

* load
rload out mid 5k
cload out mid 50p

.control
save v(out) v(src) v(inp) v(chop) i(vin) v(xdut.xcore.dnl) v(xdut.xcore.dnr) v(xdut.xcore.dpl) v(xdut.xcore.dpr)
* steps of 10 ns or more ended in "timestep too small" at chop edges
tran 5n 10.4u 0 5n

let t_end = time[length(time) - 1]
if t_end < 10.399u
  echo "Error: the transient stopped at $&t_end s"
  quit 1
end

* written under the plain bench's name, so its post reads this run as well
write chop_follow.raw v(out) v(src) v(inp) v(chop) i(vin) v(xdut.xcore.dnl) v(xdut.xcore.dnr) v(xdut.xcore.dpl) v(xdut.xcore.dpr)
.endc
.end
