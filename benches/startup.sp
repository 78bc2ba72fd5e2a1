papwin bias start-up from enable
* ==============================================================================
* startup.sp  --  bias start-up time from enable
* ==============================================================================
.include spice/bias.sp

.param vdd=1.2 tchip=27 tbridge=27
.param enabled=1
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
Vdd      vdd_net 0        {vdd}
Ven      en_pad  0        PWL(0 {enabled*vdd} 100n {enabled*vdd} 101n {vdd})
xbuf     en      en_pad   vdd_net  0        sg13g2_buf_2

* ------------------------------------------------------------------------------
* Bias and loads
* ------------------------------------------------------------------------------
xbias    en      ib1      ib2      ib3      vcmi     vdd_net  0        bias

* integrator diode loads
Vsense1  load1   ib1      0
XMload1  load1   load1    vdd_net  vdd_net  sg13_lv_pmos w=4u l=1u
XMload2  ib2     ib2      vdd_net  vdd_net  sg13_lv_pmos w=4u l=1u
Vspare   ib3     0        0
XCvcmi   vcmi    0        cap_cmim w=36.5u l=36.5u

.nodeset v(xbias.ngate)=0.3
.save v(en) i(vsense1)

.control
* target from the enabled operating point
op
let target = i(vsense1)
set target = "$&target"

* start from power-down
alterparam enabled=0
reset
tran 10n 20.1u 0 10n

* last sample outside 5 % of the target, after the en edge
let current = i(vsense1)
let error = abs(current / $target - 1)
let outside = error gt 0.05
let settled = vecmax(outside * time)
let enhigh = v(en) gt 0.5 * v(en)[length(v(en)) - 1]
let edge = vecmin(time + 1 * (1 - enhigh))
let last = length(error) - 1

if $target > 1e-6
  if error[last] < 0.05
    let start = (settled - edge) * 1e6
    echo "start_us = $&start"
  else
    echo "no figure: ib1 ends outside 5 % of the enabled operating point"
  end
else
  echo "no figure: the enabled operating point carries no ib1 current"
end
.endc

.end
