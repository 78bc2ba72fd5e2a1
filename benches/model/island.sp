* integrator1 input impedance and noise at the virtual ground
* ==============================================================================
* island.sp  --  integrator1 input impedance and island noise
* ==============================================================================
.include "@header@"
.include "@netlist@"
.include "@top@"
.include "@stdcells@"
.option method=gear reltol=1e-4

.param tbridge=@tbridge@ ckhigh=1 iac=0

* supply, bias and clocks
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

* bridge, drive ends through the driver's output resistance
vdrvp    drvp_src 0        @vmid@ ac 1
vdrvn    drvn_src 0        @vmid@ ac 1 180
rdrvp    drvp_src drvp     @drive_ohm@
rdrvn    drvn_src drvn     @drive_ohm@
vtrim0   trim0    0        @trim0@
vtrim1   trim1    0        @trim1@
xbridge  drvp     drvn     bridgep  bridgen  trim0    trim1    0        bridge
vsensep  bridgep  inp      0
vsensen  bridgen  inn      0

* integrator and the noise input
xint1    inp inn outp outn outp outn ck ckb rst ib vcmi vdd 0 integrator1
iin      inp      inn      dc 0 ac {iac}

* Noise is read as the differential voltage across C1, the integrated charge.
* The opamp's voltage noise also reaches the outputs directly, through C1, but
* that part is not integrated and the loop shapes it, so it is left out.
ec1a     c1a      0        xint1.pa outp     1
ec1      c1v      c1a      xint1.pb outn     -1

* DC path for the input island, open at 500 kHz, and the offset servo
rholdp   inp      holdp    100meg
rholdn   inn      holdn    100meg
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
let wantnoise = @noise@
foreach state 1 0
  alterparam ckhigh = $state
  alterparam iac = 0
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

  * differential voltage over differential current
  ac @sweep@
  let idiff = (i(vsensep) - i(vsensen)) / 2
  let zin = (v(inp) - v(inn)) / idiff
  let zre = real(zin)
  let zim = imag(zin)
  let drive = mag(idiff[0])
  if drive < 1u
    echo no figure: bridge delivers only $&drive A with ck at $state
    set usable = 0
  end
  if $usable eq 1
    echo zin_re $state $&zre
    echo zin_im $state $&zim
  end

  * input-referred noise, and the share of the bridge resistors
  if wantnoise > 0
    alterparam iac = 1
    reset
    noise v(c1v) iin @sweep@ 1
    setplot previous
    let hz = real(frequency)
    echo noise_frequencies $state $&hz
    let total = inoise_spectrum^2
    let gain = (onoise_spectrum / inoise_spectrum)^2
    let bridge = (@contributions@) / gain
    let least = vecmin(bridge)
    if least <= 0
      echo no figure: the bridge resistors make no noise with ck at $state
      set usable = 0
    end
    if $usable eq 1
      echo noise_total $state $&total
      echo noise_bridge $state $&bridge
    end
  end
end
.endc
.end
