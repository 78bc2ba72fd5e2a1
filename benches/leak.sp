papwin integrator1 leak time constant under chopping
* ==============================================================================
* leak.sp  --  integrator1 leak with both choppers running
* ==============================================================================
.include spice/bias.sp
.include spice/bridge.sp
.include spice/integrator1.sp
.include spice/chopclk.sp

.param vdd=1.2 tchip=27 tbridge=27
.param charge=1
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vdd      vdd      0        {vdd}
Ven      en_src   0        {vdd}
Ren      en_src   en_pad   200
xbufen   en       en_pad   vdd      0        sg13g2_buf_2
xbias    en       ib       ib2      0        vcmi     vdd      0        bias
* the constant-gm core also rests at zero current
.nodeset v(xbias.ngate)=0.3
* ib2 into a diode in place of integrator2
XMload2  ib2      ib2      vdd      vdd      sg13_lv_pmos w=4u l=1u
Vrst     rst      0        0

* ------------------------------------------------------------------------------
* Chopper clocks
* ------------------------------------------------------------------------------
* 500 kHz, rising edges at 1 us + k 2 us, 100 ps edges through 500 ohm
Vdem     dem_src  0        pulse(0 {vdd} 1u 100p 100p 999.9n 2u)
Rdem     dem_src  dem      500
xchopclk dem      ck       ckb      vdd      0        chopclk

* ------------------------------------------------------------------------------
* Bridge, drive ends held, trim code 1
* ------------------------------------------------------------------------------
Vdrvp    drvp_src 0        {vdd / 2}
Vdrvn    drvn_src 0        {vdd / 2}
Rdrvp    drvp_src drvp     200
Rdrvn    drvn_src drvn     200
Vtrim0   trim0    0        {vdd}
Vtrim1   trim1    0        0
xbridge  drvp     drvn     inp      inn      trim0    trim1    0        bridge

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
xint1    inp inn outp outn outp outn ck ckb rst ib vcmi vdd 0 integrator1

* DC path for the input island, open at 500 kHz
Rholdp   inp      vcmi     100meg
Rholdn   inn      vcmi     100meg

* Starting charge, 4 pC on each C1 from 2 to 4 us, about 80 mV differential at
* the outputs. The sign alternates between the two runs, and their half
* difference cancels any offset that the choppers leave.
Iq       xint1.pa xint1.pb pulse(0 {charge * 2u} 2u 10n 10n 2u 1)

.save v(inp) v(inn) v(outp) v(outn) v(vcmi) v(xint1.cmtr)

.control

* ------------------------------------------------------------------------------
* Window
* ------------------------------------------------------------------------------
* Samples sit 0.9 us into each ck phase, once a period from 11.9 us, after the
* edge transients have settled.
let period = 2u
let first = 11.9u
set count = 16
let count = $count
let step = 5n
let stop = first + (count - 1) * period + 0.05u
set failed = 0

* ------------------------------------------------------------------------------
* Both signs of the starting charge
* ------------------------------------------------------------------------------
foreach sign 1 -1
  alterparam charge = $sign
  reset
  tran 5n $&stop 0 5n
  linearize v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xint1.cmtr)
  let vdiff = v(outp) - v(outn)
  let incm = (v(inp) + v(inn)) / 2 - v(vcmi)
  let outcm = (v(outp) + v(outn)) / 2 - v(xint1.cmtr)
  let samples = vector($count)
  let incmworst = 0
  let outcmworst = 0
  let k = 0
  while k < count
    let index = floor((first + k * period) / step + 0.5)
    let samples[k] = vdiff[index]
    if abs(incm[index]) > incmworst
      let incmworst = abs(incm[index])
    end
    if abs(outcm[index]) > outcmworst
      let outcmworst = abs(outcm[index])
    end
    let k = k + 1
  end

  * ripple over the last period
  let lastfrom = floor((first + (count - 2) * period) / step + 0.5)
  let lastto = floor((first + (count - 1) * period) / step + 0.5)
  let ripple = vecmax(vdiff[lastfrom, lastto]) - vecmin(vdiff[lastfrom, lastto])

  if $sign > 0
    set posplot = $curplot
  end
end

* ------------------------------------------------------------------------------
* Half difference and guards
* ------------------------------------------------------------------------------
let decay = ({$posplot}.samples - samples) / 2
let offset = mean(({$posplot}.samples + samples) / 2)
let firstripple = {$posplot}.ripple
if firstripple > ripple
  let ripple = firstripple
end
let firstincmworst = {$posplot}.incmworst
if firstincmworst > incmworst
  let incmworst = firstincmworst
end
let firstoutcmworst = {$posplot}.outcmworst
if firstoutcmworst > outcmworst
  let outcmworst = firstoutcmworst
end
let start = decay[0]
let remain = decay[count - 1]
let startmv = start * 1000
let remainmv = remain * 1000
let ripplemv = ripple * 1000
let offsetmv = offset * 1000
let incmmv = incmworst * 1000
let outcmmv = outcmworst * 1000
echo "output $&startmv mV at the start, $&remainmv mV after $&count periods"
echo "ripple $&ripplemv mV pk-pk, offset $&offsetmv mV"
echo "input common mode off vcmi by up to $&incmmv mV"
echo "output common mode off the CMFB reference by up to $&outcmmv mV"

if start < 0.02
  echo "no figure: starting differential output only $&startmv mV"
  set failed = 1
end
if remain > start
  echo "no figure: differential output grows from $&startmv mV to $&remainmv mV"
  set failed = 1
end
let k = 1
let rising = 0
while k < count
  if decay[k] >= decay[k - 1]
    let rising = rising + 1
  end
  let k = k + 1
end
if rising > 0
  echo "no figure: decay not monotonic, $&rising of the steps do not fall"
  set failed = 1
end
if remain < 2 * ripple
  echo "no figure: remaining output lost in $&ripplemv mV of ripple"
  set failed = 1
end
if incmworst > 0.01
  echo "no figure: input common mode off vcmi by $&incmmv mV"
  set failed = 1
end
if outcmworst > 0.02
  echo "no figure: output common mode off the CMFB reference by $&outcmmv mV"
  set failed = 1
end

* ------------------------------------------------------------------------------
* Exponential fit
* ------------------------------------------------------------------------------
if $failed eq 0
  let times = vector($count) * period
  let logs = ln(decay)
  let tmean = mean(times)
  let lmean = mean(logs)
  let spread = mean((times - tmean) * (times - tmean))
  let slope = mean((times - tmean) * (logs - lmean)) / spread
  let tau = -1 / slope
  let taus = tau * 1e6

  * the decay must be exponential
  let residual = vecmax(abs(logs - lmean - slope * (times - tmean)))
  let share = residual / abs(logs[0] - logs[$count - 1])
  if share > 0.05
    echo "no figure: decay not exponential, residual $&share of the log span"
  else
    echo "tau1_us = $&taus"
  end
end
.endc

.end
