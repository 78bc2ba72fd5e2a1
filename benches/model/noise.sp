papwin integrator1 noise at the virtual ground by source group
* ==============================================================================
* noise.sp  --  island noise of the model, bridge, ahead of and after the chopper
* ==============================================================================
.include "@header@"
.include "@netlist@"
.include "@stdcells@"
.option method=gear reltol=1e-4
.param tbridge=@tbridge@ ckhigh=1

* ------------------------------------------------------------------------------
* Supply, bias and clocks
* ------------------------------------------------------------------------------
vdd      vdd      0        @vdd@
ven      en_src   0        @vdd@
ren      en_src   en_pad   200
xbuf_en  en       en_pad   vdd      0        sg13g2_buf_2
xbias    en       ib       ib2      0        vcmi     vdd      0        bias
.nodeset v(xbias.ngate)=0.3
xmload   ib2      ib2      vdd      vdd      sg13_lv_pmos w=4u l=1u
vck      ck       0        {ckhigh * @vdd@}
vckb     ckb      0        {(1 - ckhigh) * @vdd@}
vrst     rst      0        0

* ------------------------------------------------------------------------------
* Bridge behind the driver, drvp high and drvn low
* ------------------------------------------------------------------------------
* The driver rests in one drive state, so its on devices give their own
* resistance and noise. The chopper state is swept below.
vdrvp    drvp_src 0        @vdd@
vdrvn    drvn_src 0        0
rdrvp    drvp_src drvp_pad 200
rdrvn    drvn_src drvn_pad 200
xbuf_p   drvp_b   drvp_pad vdd      0        sg13g2_buf_2
xbuf_n   drvn_b   drvn_pad vdd      0        sg13g2_buf_2
xdriver  drvp_b   drvn_b   bridgep  bridgen  vdd      0        driver
vtrim0   trim0    0        @trim0@
vtrim1   trim1    0        @trim1@
xbridge  bridgep  bridgen  inp      inn      trim0    trim1    0        bridge

* ------------------------------------------------------------------------------
* integrator1 and the noise input
* ------------------------------------------------------------------------------
xint1    inp inn outp outn outp outn ck ckb rst ib vcmi vdd 0 integrator1
iin      inp      inn      dc 0 ac 1

* differential voltage across C1, the integrated charge
ec1a     c1a      0        xint1.pa outp     1
ec1      c1v      c1a      xint1.pb outn     -1

* island DC path, open at 500 kHz, and the offset servo
* Gate leakage through 100 Mohm put one ff_hot sample's island 10 mV off vcmi;
* 10 Mohm holds it, and noisy=0 keeps the bench element out of the noise.
rholdp   inp      holdp    10meg    noisy=0
rholdn   inn      holdn    10meg    noisy=0
eerror   error    0        outp     outn     100
rservo   error    servo    1meg
cservo   servo    0        1
eholdp   holdp    vcmi     servo    0        {ckhigh - 0.5}
eholdn   holdn    vcmi     servo    0        {0.5 - ckhigh}
.nodeset v(servo)=0 v(error)=0 v(holdp)=0.25 v(holdn)=0.25
.nodeset v(inp)=0.25 v(inn)=0.25 v(xint1.pa)=0.25 v(xint1.pb)=0.25
.nodeset v(xint1.o1p)=0.35 v(xint1.o1n)=0.35 v(xint1.gp)=0.35 v(xint1.gn)=0.35
.nodeset v(outp)=0.8 v(outn)=0.8
* bridge inner nodes, seeded so the operating point stays inside the rsil's vmax
.nodeset v(xbridge.xp)=0.25 v(xbridge.xn)=0.25 v(xbridge.armp)=@vdd@ v(xbridge.armn)=0

.control
foreach state 1 0
  alterparam ckhigh = $state
  reset

  * operating point guard
  op
  let cmerror = abs((v(inp) + v(inn)) / 2 - v(vcmi))
  let offset = abs(v(outp) - v(outn))
  set usable = 1
  if cmerror > 0.01
    echo no figure: input common mode off vcmi by $&cmerror V with ck at $state
    set usable = 0
  end
  if offset > 0.01
    echo no figure: differential output off zero by $&offset V with ck at $state
    set usable = 0
  end

  * charge, input-referred density of each group
  noise v(c1v) iin @sweep@ 1
  setplot previous
  let hz = real(frequency)
  let total = inoise_spectrum^2
  let gain = (onoise_spectrum / inoise_spectrum)^2
  let bridge = 0
@bridge_terms@
  let after = 0
@after_terms@
  let bridge = bridge / gain
  let after = after / gain
  if vecmin(bridge) <= 0
    echo no figure: the bridge resistors make no noise with ck at $state
    set usable = 0
  end
  if vecmin(after) <= 0
    echo no figure: the sources after the output chopper make no noise with ck at $state
    set usable = 0
  end
  let gain = sqrt(gain)
  if $usable eq 1
    echo noise_frequencies $state $&hz
    echo charge_total $state $&total
    echo charge_bridge $state $&bridge
    echo charge_after $state $&after
    echo charge_gain $state $&gain
  end

  * charge above the 199th harmonic, every 32nd harmonic
  noise v(c1v) iin @sweep_high@ 1
  setplot previous
  let hz = real(frequency)
  let total = inoise_spectrum^2
  let gain = (onoise_spectrum / inoise_spectrum)^2
  let bridge = 0
@bridge_terms@
  let after = 0
@after_terms@
  let bridge = bridge / gain
  let after = after / gain
  let gain = sqrt(gain)
  if vecmin(bridge) <= 0
    echo no figure: the bridge resistors make no noise above the 199th harmonic with ck at $state
    set usable = 0
  end
  if $usable eq 1
    echo high_frequencies $state $&hz
    echo high_total $state $&total
    echo high_bridge $state $&bridge
    echo high_after $state $&after
    echo high_gain $state $&gain
  end

  * output noise of the sources after the output chopper
  noise v(outp, outn) iin @sweep@ 1
  setplot previous
  let after = 0
@after_terms@
  if vecmin(after) <= 0
    echo no figure: no output noise after the output chopper with ck at $state
    set usable = 0
  end
  if $usable eq 1
    echo output_after $state $&after
  end
end
.endc
.end
