* integrator1 opamp input-referred voltage noise, inputs driven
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
vck      ck       0        @vdd@
vckb     ckb      0        0
vrst     rst      0        0

* Both inputs are driven, so the loop through C1 is open and the output noise
* over the gain from vin is the opamp's own input-referred noise. The servo in
* series holds the open-loop output at zero against the offset.
vinn     inn      vcmi     0
eservo   mid      inn      servo    0        1
vin      inp      mid      dc 0 ac 1
xint1    inp inn outp outn outp outn ck ckb rst ib vcmi vdd 0 integrator1
eerror   error    0        outp     outn     100
rservo   error    servo    1meg
cservo   servo    0        1
.nodeset v(servo)=0 v(error)=0
.nodeset v(xint1.o1p)=0.35 v(xint1.o1n)=0.35 v(xint1.gp)=0.35 v(xint1.gn)=0.35
.nodeset v(outp)=0.8 v(outn)=0.8

.control
op
let offset = abs(v(outp) - v(outn))
if offset > 0.01
  echo no figure: differential output off zero by $&offset V
else
  noise v(outp, outn) vin lin 2 @low_hz@ @high_hz@
  setplot noise1
  let hz = real(frequency)
  let density = inoise_spectrum^2
  let gain = onoise_spectrum / inoise_spectrum
  echo opamp_frequencies $&hz
  echo opamp_gain $&gain
  echo opamp_vnoise $&density
end
.endc
.end
