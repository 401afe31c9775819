laurel-rail saturation margins of the summing circuit and output pair
.include cells/lr_amp.spice
.include cells/lr_core.spice
.include benches/reference.spice

.param vdd = 3.3
.param vicm = {vdd/2}

vdd vdd 0 {vdd}
emid mid 0 vdd 0 0.5
xref vdd ibias bench_reference

vin src 0 {vicm}
rsrc src inp 1k

xdut vdd 0 inp out out ibias lr_amp

rload out mid 5k
cload out mid 50p

.control
save v(out)
op

* psp reports vds and vdss of a pmos with the sign of an nmos, positive in saturation
let margin_mv = 1e6
set tightest = none
foreach device xsum.xtl xsum.xtr xsum.xkl xsum.xkr xsum.xpcl xsum.xpcr xout.xmp
  unlet margin
  let margin = (abs(@n.xdut.xcore.{$device}.nsg13_hv_pmos[vds]) - @n.xdut.xcore.{$device}.nsg13_hv_pmos[vdss]) * 1e3
  if margin < margin_mv
    let margin_mv = margin
    set tightest = $device
  end
end
foreach device xsum.xncl xsum.xncr xsum.xbl xsum.xbr xout.xmn
  unlet margin
  let margin = (abs(@n.xdut.xcore.{$device}.nsg13_hv_nmos[vds]) - @n.xdut.xcore.{$device}.nsg13_hv_nmos[vdss]) * 1e3
  if margin < margin_mv
    let margin_mv = margin
    set tightest = $device
  end
end

print margin_mv
echo "tightest device: xdut.xcore.$tightest"
.endc
.end
