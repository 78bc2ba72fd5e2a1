papwin supply current with en low
* ==============================================================================
* off.sp  --  supply current while powered down
* ==============================================================================
.include spice/papwin.sp

.param vdd=1.2 tchip=27 tbridge=27
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, ramped from zero
* ------------------------------------------------------------------------------
vsup     vdd      0        pwl(0 0 1u {vdd})

* ------------------------------------------------------------------------------
* Logic outputs as held while en is low
* ------------------------------------------------------------------------------
* rst is high in power-down, so its source follows the supply ramp.
ven      en_s     0        0
vlow     low_s    0        0
vrst     rst_s    0        pwl(0 0 1u {vdd})
ren      en_s     en       1k
rdrvp    low_s    drvp     200
rdrvn    low_s    drvn     200
rdem     low_s    dem      200
rtrig    low_s    trig     200
rrst     rst_s    rst      200

* trim code 1
vtrim0   trim0_s  0        pwl(0 0 1u {vdd})
rtrim0   trim0_s  trim0    1k
rtrim1   low_s    trim1    1k

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
xdut     en drvp drvn dem trig rst trim0 trim1 bit vdd 0 papwin
cbit     bit      0        10f

.save i(vsup)

.control
tran 100n 3m 0 5u uic

* Nodes that only leakage moves take about 1 ms to settle at sf_hot, so the
* current is judged settled when two late windows agree within 1 % or 2 nA.
let supply = 0 - i(vsup)
meas tran early avg supply from=2m to=2.5m
meas tran late avg supply from=2.5m to=3m
let change = abs(late - early)
let off = late * 1e6
if change < 0.01 * abs(late) | change < 2n
  echo "off_ua = $&off"
else
  echo "no figure: supply current still moving, $&early A then $&late A"
end
.endc

.end
