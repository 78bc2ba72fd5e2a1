papwin integrator1 input island drift over a conversion
* ==============================================================================
* drift.sp  --  input island leakage over one 5 ms conversion
* ==============================================================================
.include spice/bias.sp
.include spice/bridge.sp
.include spice/integrator1.sp

.param vdd=1.2 tchip=27 tbridge=27
.param ckhigh=1 trim0=1 trim1=0
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply, bias and clocks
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
Vck      ck       0        {ckhigh * vdd}
Vckb     ckb      0        {(1 - ckhigh) * vdd}
Vrst     rst      0        0

* ------------------------------------------------------------------------------
* Bridge, drive ends at their mean level
* ------------------------------------------------------------------------------
Vdrvp    drvp_src 0        {vdd / 2}
Vdrvn    drvn_src 0        {vdd / 2}
Rdrvp    drvp_src drvp     200
Rdrvn    drvn_src drvn     200
Vtrim0   trim0    0        {trim0 * vdd}
Vtrim1   trim1    0        {trim1 * vdd}
xbridge  drvp     drvn     bridgep  bridgen  trim0    trim1    0        bridge

* bridge share of the island current
Vsensep  bridgep  inp      0
Vsensen  bridgen  inn      0

* ------------------------------------------------------------------------------
* Integrator, inputs held at vcmi
* ------------------------------------------------------------------------------
xint1    inp inn outp outn outp outn ck ckb rst ib vcmi vdd 0 integrator1

* The hold sources carry the whole island current, and a common-mode AC source
* on them gives the island capacitance with the outputs held by the CMFB.
Vholdp   vcmi     inp      0 ac 1
Vholdn   vcmi     inn      0 ac 1

* Seeds at the resting levels
* The gm stage runs open loop here. Unseeded, the operating point failed at
* ss_cold_fastrc, and ngspice fell back to an unsettled transient whose
* charging currents read as 15 nA of leakage.
.nodeset v(xint1.o1p)=0.35 v(xint1.o1n)=0.35 v(xint1.gp)=0.35 v(xint1.gn)=0.35
.nodeset v(outp)=0.8     v(outn)=0.8

.save v(inp) v(inn) v(outp) v(outn) i(Vholdp) i(Vholdn) i(Vsensep) i(Vsensen)

.control
set worst = 0
set ownworst = 0
set failed = 0

* every trim code and both chopper states, worse side
foreach code 0 1 2 3
  foreach state 1 0
    let bit0 = $code % 2
    let bit1 = floor($code / 2)
    alterparam trim0 = $&bit0
    alterparam trim1 = $&bit1
    alterparam ckhigh = $state
    reset

    * island currents
    op
    set opplot = $curplot
    let outcm = (v(outp) + v(outn)) / 2
    let leakp = -i(Vholdp)
    let leakn = -i(Vholdn)
    let bridgep = i(Vsensep)
    let bridgen = i(Vsensen)
    if outcm < 0.45
      echo "no figure: output common mode $&outcm V, integrator not biased, code $code, ck at $state"
      set failed = 1
    end
    if outcm > 1
      echo "no figure: output common mode $&outcm V, integrator not biased, code $code, ck at $state"
      set failed = 1
    end

    * island capacitance, the island sits at -1 V AC
    ac lin 1 1k 1k
    let capp = -imag(i(Vholdp)) / (2 * pi * 1k)
    let capn = -imag(i(Vholdn)) / (2 * pi * 1k)
    if capp < 50p
      echo "no figure: island capacitance $&capp F out of range, code $code, ck at $state"
      set failed = 1
    end
    if capp > 300p
      echo "no figure: island capacitance $&capp F out of range, code $code, ck at $state"
      set failed = 1
    end
    if capn < 50p
      echo "no figure: island capacitance $&capn F out of range, code $code, ck at $state"
      set failed = 1
    end
    if capn > 300p
      echo "no figure: island capacitance $&capn F out of range, code $code, ck at $state"
      set failed = 1
    end

    * drift of the worse side
    let leakp = {$opplot}.leakp
    let leakn = {$opplot}.leakn
    let bridgep = {$opplot}.bridgep
    let bridgen = {$opplot}.bridgen
    let driftp = abs(leakp) * 5m / capp * 1000
    let driftn = abs(leakn) * 5m / capn * 1000
    let drift = driftp
    if driftn > driftp
      let drift = driftn
    end
    let ownp = abs(leakp - bridgep) * 5m / capp * 1000
    let ownn = abs(leakn - bridgen) * 5m / capn * 1000
    let own = ownp
    if ownn > ownp
      let own = ownn
    end
    let picop = leakp * 1e12
    let picon = leakn * 1e12
    let pbridgep = bridgep * 1e12
    let pbridgen = bridgen * 1e12
    let picofarad = capp * 1e12
    echo "code $code, ck at $state: island pA $&picop and $&picon, from the bridge $&pbridgep and $&pbridgen, $&picofarad pF, $&drift mV, $&own mV without the bridge"
    if drift > $worst
      set worst = "$&drift"
    end
    if own > $ownworst
      set ownworst = "$&own"
    end
  end
end

echo "integrator1 alone, worst code and chopper state: $ownworst mV"
if $failed eq 0
  echo "drift_mv = $worst"
end
.endc

.end
