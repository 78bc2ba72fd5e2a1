* integrator1 leak under chopping, one sign of charge
* ==============================================================================
* leak.sp  --  integrator1 leak under chopping, one charge sign
* ==============================================================================
.include "@header@"
.include "@netlist@"
.include "@top@"
.include "@stdcells@"
.option method=gear reltol=1e-4

.param tbridge=@tbridge@
vdd      vdd      0        @vdd@
ven      en_src   0        @vdd@
ren      en_src   en_pad   200
xbuf_en  en       en_pad   vdd      0        sg13g2_buf_2
xbias    en       ib       ib2      0        vcmi     vdd      0        bias
.nodeset v(xbias.ngate)=0.3
xmload2  ib2      ib2      vdd      vdd      sg13_lv_pmos w=4u l=1u
vrst     rst      0        0

* chopper clocks, 500 kHz, dem rising at 1 us + k 2 us
vdem     dem_src  0        pulse(0 @vdd@ 1u 100p 100p 999.9n 2u)
rdem     dem_src  dem      500
xchopclk dem      ck       ckb      vdd      0        chopclk

* integrator1 as the leak bench holds it, trim code 1
vdrvp    drvp_src 0        @vmid@
vdrvn    drvn_src 0        @vmid@
rdrvp    drvp_src drvp     200
rdrvn    drvn_src drvn     200
vtrim0   trim0    0        @vdd@
vtrim1   trim1    0        0
xbridge  drvp     drvn     inp      inn      trim0    trim1    0        bridge
xint1    inp inn outp outn outp outn ck ckb rst ib vcmi vdd 0 integrator1
rholdp   inp      vcmi     100meg
rholdn   inn      vcmi     100meg

* 4 pC on each C1 from 2 to 4 us
iq       xint1.pa xint1.pb pulse(0 @charge@ 2u 10n 10n 2u 1)

.save v(inp) v(inn) v(outp) v(outn) v(vcmi) v(xint1.cmtr)
.control
tran 5n @stop@ 0 5n
linearize v(outp) v(outn) v(inp) v(inn) v(vcmi) v(xint1.cmtr)
let vdiff = v(outp) - v(outn)
let incm = (v(inp) + v(inn)) / 2 - v(vcmi)
let outcm = (v(outp) + v(outn)) / 2 - v(xint1.cmtr)
let samples = vector(@samples@)
let incmworst = 0
let outcmworst = 0
let k = 0
while k < @samples@
  let index = floor((@first@ + k * @period@) / 5n + 0.5)
  let samples[k] = vdiff[index]
  if abs(incm[index]) > incmworst
    let incmworst = abs(incm[index])
  end
  if abs(outcm[index]) > outcmworst
    let outcmworst = abs(outcm[index])
  end
  let k = k + 1
end
let lastfrom = floor((@first@ + @last_but_one@ * @period@) / 5n + 0.5)
let lastto = floor((@first@ + @last@ * @period@) / 5n + 0.5)
let ripple = vecmax(vdiff[lastfrom, lastto]) - vecmin(vdiff[lastfrom, lastto])
if incmworst > 0.01
  echo no figure: input common mode off vcmi by $&incmworst V
else
  if outcmworst > @output_cm_max@
    echo no figure: output common mode off the CMFB reference by $&outcmworst V
  else
    echo leak_samples $&samples
    echo leak_ripple $&ripple
  end
end
.endc
.end
