* merged chopper on-resistance and island capacitance in each clock state
* ==============================================================================
* onres.sp  --  merged chopper on-resistance and island capacitance
* ==============================================================================
.include "@header@"
.include "@netlist@"
.include "@top@"
.include "@stdcells@"
.option method=gear reltol=1e-4

.param tbridge=@tbridge@ ckhigh=1

* supply, bias and static clocks
vdd      vdd      0        @vdd@
ven      en_src   0        @vdd@
ren      en_src   en_pad   200
xbuf_en  en       en_pad   vdd      0        sg13g2_buf_2
xbias    en       ib       ib2      0        vcmi     vdd      0        bias
.nodeset v(xbias.ngate)=0.3
xmload2  ib2      ib2      vdd      vdd      sg13_lv_pmos w=4u l=1u
vck      ck       0        {ckhigh * @vdd@}
vckb     ckb      0        {(1 - ckhigh) * @vdd@}
vrst     rst      0        0

* The bridge is left out, because its output conductance on the island would
* read as switch resistance. A floating current source drives the island.
xint1    inp inn outp outn outp outn ck ckb rst ib vcmi vdd 0 integrator1
iin      inn      inp      dc 0 ac 1

* DC path for the input island, open at 500 kHz, and the offset servo. Without
* the bridge the gate leakage pulls the island 10 mV off vcmi through 100 Mohm
* at ff_hot, so 10 Mohm holds it; they take under 0.01% of the test current.
rholdp   inp      holdp    10meg
rholdn   inn      holdn    10meg
eerror   error    0        outp     outn     100
rservo   error    servo    1meg
cservo   servo    0        1
eholdp   holdp    vcmi     servo    0        {ckhigh - 0.5}
eholdn   holdn    vcmi     servo    0        {0.5 - ckhigh}
.nodeset v(servo)=0 v(error)=0 v(holdp)=0.25 v(holdn)=0.25
.nodeset v(inp)=0.25 v(inn)=0.25 v(xint1.pa)=0.25 v(xint1.pb)=0.25
.nodeset v(xint1.o1p)=0.35 v(xint1.o1n)=0.35 v(xint1.gp)=0.35 v(xint1.gn)=0.35
.nodeset v(outp)=0.8 v(outn)=0.8

.control
foreach state 1 0
  alterparam ckhigh = $state
  reset
  op
  let cmerror = abs((v(inp) + v(inn)) / 2 - v(vcmi))
  if cmerror > 0.01
    echo no figure: input common mode off vcmi by $&cmerror V with ck at $state
  else
    ac lin 1 500k 500k
    * island half voltage, and the half drop across the on switches
    let island = (v(inp) - v(inn)) / 2
    if $state eq 1
      let plates = (v(xint1.pa) - v(xint1.pb)) / 2
    else
      let plates = (v(xint1.pb) - v(xint1.pa)) / 2
    end
    let drop = island - plates
    let values = vector(4)
    let values[0] = real(island)
    let values[1] = imag(island)
    let values[2] = real(drop)
    let values[3] = imag(drop)
    echo onres_ac $state $&values
  end
end
.endc
.end
