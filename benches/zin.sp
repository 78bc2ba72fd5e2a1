papwin integrator1 input impedance at 500 kHz
* ==============================================================================
* zin.sp  --  first-integrator input impedance from the bridge
* ==============================================================================
.include spice/bias.sp
.include spice/bridge.sp
.include spice/integrator1.sp

.param vdd=1.2 tchip=27 tbridge=27
.param ckhigh=1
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
* Bridge, drive ends held, trim code 1
* ------------------------------------------------------------------------------
Vdrvp    drvp_src 0        {vdd / 2} ac 1
Vdrvn    drvn_src 0        {vdd / 2} ac 1 180
Rdrvp    drvp_src drvp     200
Rdrvn    drvn_src drvn     200
Vtrim0   trim0    0        {vdd}
Vtrim1   trim1    0        0
xbridge  drvp     drvn     bridgep  bridgen  trim0    trim1    0        bridge

* input current sense
Vsensep  bridgep  inp      0
Vsensen  bridgen  inn      0

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
xint1    inp inn outp outn outp outn ck ckb rst ib vcmi vdd 0 integrator1

* DC path for the input island, open at 500 kHz
Rholdp   inp      holdp    100meg
Rholdn   inn      holdn    100meg

* Offset servo
* It moves the hold voltages against the opamp's offset with a time constant
* of 1e6 s, so the operating point is that of the closed loop with mismatch,
* and nothing of it is left at 500 kHz. Its sign follows the chopper state.
Eerror   error    0        outp     outn     100
Rservo   error    servo    1meg
Cservo   servo    0        1
Eholdp   holdp    vcmi     servo    0        {ckhigh - 0.5}
Eholdn   holdn    vcmi     servo    0        {0.5 - ckhigh}

* Servo loop seeded at rest all the way round
* Left to start with the outputs at 0 V, the unbounded servo can rail and the
* operating point fails under mismatch. Every node it passes is seeded at its
* resting level, the gm-stage outputs 0.1 V above vcmi, the followers 0.8 V.
.nodeset v(servo)=0      v(error)=0
.nodeset v(holdp)=0.25   v(holdn)=0.25   v(inp)=0.25      v(inn)=0.25
.nodeset v(xint1.pa)=0.25 v(xint1.pb)=0.25
.nodeset v(xint1.o1p)=0.35 v(xint1.o1n)=0.35 v(xint1.gp)=0.35 v(xint1.gn)=0.35
.nodeset v(outp)=0.8     v(outn)=0.8

.save v(inp) v(inn) v(outp) v(outn) v(vcmi) i(Vsensep) i(Vsensen)

.control
set zworst = 0
set failed = 0

foreach state 1 0
  alterparam ckhigh = $state
  reset

  * operating point guard
  op
  let cmerror = abs((v(inp) + v(inn)) / 2 - v(vcmi))
  let offset = abs(v(outp) - v(outn))
  if cmerror > 0.01
    echo "no figure: input common mode off vcmi by $&cmerror V with ck at $state"
    set failed = 1
  end
  if offset > 0.01
    echo "no figure: differential output off zero by $&offset V with ck at $state"
    set failed = 1
  end

  * differential voltage over differential current
  ac lin 1 500k 500k
  let idiff = (i(Vsensep) - i(Vsensen)) / 2
  let vdiff = v(inp) - v(inn)
  let zin = mag(vdiff / idiff)
  let drive = mag(idiff)
  if drive < 1u
    echo "no figure: bridge delivers only $&drive A with ck at $state"
    set failed = 1
  end
  let zkohm = zin / 1000
  echo "input impedance with ck at $state: $&zkohm kohm"
  if zkohm > $zworst
    set zworst = "$&zkohm"
  end
end

if $failed eq 0
  echo "zin_kohm = $zworst"
end
.endc

.end
