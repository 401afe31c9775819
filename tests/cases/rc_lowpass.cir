* rc low-pass, source of the raw files of the reader tests

v1 in 0 dc 0 ac 1 pulse(0 1 1u 1n 1n 1 2)
r1 in out 1k
c1 out 0 1n

.control
* binary, one plot each
ac dec 10 1k 10meg
write rc_ac.raw v(out) i(v1)
tran 50n 8u 0 50n
write rc_tran.raw v(in) v(out)

* ascii, the ac plot followed by the tran plot
set filetype=ascii
setplot ac1
write rc_ascii.raw v(out) i(v1)
set appendwrite
setplot tran1
write rc_ascii.raw v(in) v(out)
unset appendwrite

* binary, two ac plots, 1 kOhm then 2 kOhm
set filetype=binary
setplot ac1
write rc_pair.raw v(out)
alter r1 2k
ac dec 10 1k 10meg
set appendwrite
write rc_pair.raw v(out)
.endc

.end
