papwin loop gains and phase margins
* ==============================================================================
* loop.sp  --  loop gains of the integrator and CMFB loops
* ==============================================================================
.include spice/bias.sp
.include spice/bridge.sp
.include spice/integrator1.sp
.include spice/integrator2.sp

.param vdd=1.2 tchip=27 tbridge=27
.param ckhigh=1 vinj=0 iinj=0 sign=-1 vin2=0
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
Vck      ck       0        {ckhigh * vdd}
Vckb     ckb      0        {(1 - ckhigh) * vdd}
Vrst     rst      0        0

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
* integrator1 and its probe at fbp/fbn
* ------------------------------------------------------------------------------
* Tian probe, differential for sign = -1 and common mode for sign = 1. The CMFB
* of integrator1 senses fbp/fbn, so the common-mode run breaks its loop too.
Vprobep  outp     fbp      dc 0 ac {vinj}
Vproben  outn     fbn      dc 0 ac {vinj * sign}
Iprobep  0        fbp      dc 0 ac {iinj}
Iproben  0        fbn      dc 0 ac {iinj * sign}
xint1    inp inn outp outn fbp fbn ck ckb rst ib vcmi vdd 0 integrator1

* DC path for the input island, open at the loop frequencies
Rholdp   inp      holdp    100meg
Rholdn   inn      holdn    100meg

* Offset servo
* With mismatch the open loop at DC carries the opamp's offset times its gain
* to the outputs. A servo with a time constant of 1e6 s moves the hold
* voltages against it, so the operating point is that of the closed loop
* while the servo is gone from every frequency of the sweep. Its sign follows
* the chopper state, which inverts the path from inp to outp.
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
.nodeset v(outp)=0.8     v(outn)=0.8     v(fbp)=0.8       v(fbn)=0.8

* ------------------------------------------------------------------------------
* integrator2 and its common-mode probe
* ------------------------------------------------------------------------------
* The loop is broken at the CMFB output node (xint2.cmfb), which the AC source
* holds through 1 F while the DC point stays regulated. The return ratio is the
* source current with the outputs free over the current with the outputs
* AC-grounded, minus one.
Vin2     in2c     0        0.75
Vac2p    in2p     mid2p    dc 0 ac {vin2}
Vac2n    in2n     mid2n    dc 0 ac {-vin2}
Ein2p    mid2p    in2c     servo2   0        -0.5
Ein2n    mid2n    in2c     servo2   0        0.5

* Offset servo of integrator2, as for integrator1, slower still because the
* gain is read at 10 mHz
Eerror2  error2   0        out2p    out2n    100
Rservo2  error2   servo2   1g
Cservo2  servo2   0        1000
.nodeset v(servo2)=0
Vrst2    rst2     0        0
xint2    in2p in2n out2p out2n rst2 en ib2 vdd 0 integrator2
Cload2p  out2p    0        20f
Cload2n  out2n    0        20f
Vinj2    inj2     0        dc 0 ac 1
Cinj2    inj2     xint2.cmfb 1
Cgnd2p   out2p    gnd2p    1
Cgnd2n   out2n    gnd2n    1
Rgnd2p   gnd2p    0        1e12
Rgnd2n   gnd2n    0        1e12

.save v(inp) v(inn) v(outp) v(outn) v(fbp) v(fbn) v(vcmi) i(Vprobep) i(Vproben)
+ v(out2p) v(out2n) v(in2p) v(in2n) i(Vinj2) v(vdd)

.control

* ------------------------------------------------------------------------------
* integrator1 signal and common-mode loops
* ------------------------------------------------------------------------------
set pmworst = 1000
set pmcmworst = 1000
set a1worst = 1000
set opfailed = 0
set dmfailed = 0
set cmfailed = 0

foreach state 1 0
  alterparam ckhigh = $state
  alterparam vinj = 0
  alterparam iinj = 0
  reset

  * operating point guard
  op
  let cmerror = abs((v(inp) + v(inn)) / 2 - v(vcmi))
  let offset = abs(v(outp) - v(outn))
  if cmerror > 0.01
    echo "no figure: input common mode off vcmi by $&cmerror V with ck at $state"
    set opfailed = 1
  end
  if offset > 0.01
    echo "no figure: differential output off zero by $&offset V with ck at $state"
    set opfailed = 1
  end

  * open-loop DC gain, well below the gm-stage pole
  alterparam sign = -1
  alterparam vinj = 1
  alterparam iinj = 0
  reset
  ac lin 1 10 10
  let a1 = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
  echo "integrator1 open-loop gain at 10 Hz with ck at $state: $&a1 dB"
  if a1 < $a1worst
    set a1worst = "$&a1"
  end

  foreach mode -1 1
    alterparam sign = $mode

    * voltage injection
    alterparam vinj = 1
    alterparam iinj = 0
    reset
    ac dec 20 10k 1g
    set vplot = $curplot

    * current injection
    alterparam vinj = 0
    alterparam iinj = 1
    reset
    ac dec 20 10k 1g

    * Tian's combination of both runs
    let vreturn = {$vplot}.v(outp) + $mode * {$vplot}.v(outn)
    let vforward = {$vplot}.v(fbp) + $mode * {$vplot}.v(fbn)
    let voltgain = -vreturn / vforward
    let ireturn = i(Vprobep) + $mode * i(Vproben)
    let currgain = -ireturn / (ireturn + 2)
    let loopgain = (voltgain * currgain - 1) / (voltgain + currgain + 2)
    let gaindb = db(loopgain)
    let phase = 180 / pi * cph(loopgain)
    let hertz = real(frequency)

    * negative feedback with gain at the lowest frequency
    let lowgain = gaindb[0]
    let lowphase = abs(phase[0])
    let usable = 1
    if lowgain < 6
      echo "no figure: loop gain only $&lowgain dB at 10 kHz, sign $mode, ck at $state"
      let usable = 0
    end
    if lowphase > 60
      echo "no figure: loop phase $&lowphase deg at 10 kHz, not negative feedback, sign $mode, ck at $state"
      let usable = 0
    end

    * first unity-gain crossing
    let margin = -1000
    let points = length(gaindb)
    let k = 1
    while k < points
      let above = gaindb[k - 1]
      let below = gaindb[k]
      if above >= 0
        if below < 0
          if margin < -999
            let share = above / (above - below)
            let margin = 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
            let crossing = hertz[k - 1] * (hertz[k] / hertz[k - 1]) ^ share
          end
        end
      end
      let k = k + 1
    end
    if margin < -999
      echo "no figure: no unity-gain crossing, sign $mode, ck at $state"
      let usable = 0
    end

    if usable = 0
      if $mode < 0
        set dmfailed = 1
      else
        set cmfailed = 1
      end
    else
      let crossmhz = crossing / 1e6
      if $mode < 0
        echo "signal loop with ck at $state: $&margin deg at $&crossmhz MHz, $&lowgain dB at 10 kHz"
        if margin < $pmworst
          set pmworst = "$&margin"
        end
      else
        echo "common-mode loop with ck at $state: $&margin deg at $&crossmhz MHz, $&lowgain dB at 10 kHz"
        if margin < $pmcmworst
          set pmcmworst = "$&margin"
        end
      end
    end
  end
end

* ------------------------------------------------------------------------------
* integrator2 DC gain and common-mode loop
* ------------------------------------------------------------------------------
* C2 and Rff are open at DC, so the differential gain at 10 mHz is the DC
* gain of the gm stage, two decades below its pole at 54 dB.
alterparam vinj = 0
alterparam iinj = 0
alterparam vin2 = 1
reset
ac lin 1 10m 10m
let a2 = db((v(out2p) - v(out2n)) / (v(in2p) - v(in2n)))
echo "integrator2 open-loop gain at 10 mHz: $&a2 dB"
set a2db = "$&a2"
alterparam vin2 = 0
reset
op
let cm2 = (v(out2p) + v(out2n)) / 2
let cm2error = abs(cm2 - 2 * v(vdd) / 3)
set cmfb2failed = 0
if cm2error > 0.02
  echo "no figure: integrator2 output common mode $&cm2 V, off its 2/3 vdd reference"
  set cmfb2failed = 1
end
ac dec 20 100 1g
set freeplot = $curplot
let ifree = i(Vinj2)
alter Rgnd2p = 1e-3
alter Rgnd2n = 1e-3
ac dec 20 100 1g
let tloop = {$freeplot}.ifree / i(Vinj2) - 1
let tdb = db(tloop)
let tdeg = 180 / pi * cph(tloop)
let npts = length(tdb)
let k = 1
let found = 0
let pm2 = 0
while k < npts
  if found = 0
    if tdb[k - 1] >= 0
      if tdb[k] < 0
        let frac = tdb[k - 1] / (tdb[k - 1] - tdb[k])
        let pm2 = 180 + tdeg[k - 1] + frac * (tdeg[k] - tdeg[k - 1])
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 0
  echo "no figure: no unity crossing of the integrator2 common-mode loop gain"
  set cmfb2failed = 1
end

if $opfailed eq 0
  if $dmfailed eq 0
    echo "pm_deg = $pmworst"
    echo "a1_db = $a1worst"
  end
  if $cmfailed eq 0
    echo "pm_cmfb1_deg = $pmcmworst"
  end
end
if $cmfb2failed eq 0
  echo "pm_cmfb2_deg = $&pm2"
  echo "a2_db = $a2db"
end

.endc

.end
