* integrator2 open-loop gain and integrating path
* ==============================================================================
* integrator2.sp  --  integrator2 gain and integrating path
* ==============================================================================
.include "@header@"
.include "@netlist@"
.include "@top@"
.include "@stdcells@"
.option method=gear reltol=1e-4

.param tbridge=@tbridge@
vdd      vdd      0        @vdd@
vin2     in2c     0        0.75
vac2p    in2p     mid2p    dc 0 ac 0.5
vac2n    in2n     mid2n    dc 0 ac -0.5
ein2p    mid2p    in2c     servo2   0        -0.5
ein2n    mid2n    in2c     servo2   0        0.5

* offset servo, gone from every frequency of the sweep
eerror2  error2   0        out2p    out2n    100
rservo2  error2   servo2   1g
cservo2  servo2   0        1000
.nodeset v(servo2)=0
vrst2    rst2     0        0

* bias block, en held high through a kit buffer, ib in place of integrator1
ven      en_src   0        @vdd@
ren      en_src   en_pad   200
xbuf_en  en       en_pad   vdd      0        sg13g2_buf_2
xbias    en       ib       ib2      0        vcmi     vdd      0        bias
.nodeset v(xbias.ngate)=0.3
xmload1  ib       ib       vdd      vdd      sg13_lv_pmos w=4u l=1u
xint2    in2p in2n out2p out2n rst2 en ib2 vdd 0 integrator2
cload2p  out2p    0        20f
cload2n  out2n    0        20f

.control
op
let cm2 = (v(out2p) + v(out2n)) / 2
let cm2error = abs(cm2 - 2 * v(vdd) / 3)
if cm2error > 0.02
  echo no figure: integrator2 output common mode $&cm2 V, off its 2/3 vdd reference
else
  ac lin 1 10m 10m
  let gain = (v(out2p) - v(out2n)) / (v(in2p) - v(in2n))
  let values = vector(2)
  let values[0] = real(gain)
  let values[1] = imag(gain)
  echo integrator2_dc $&values
  ac @sweep@
  let hz = real(frequency)
  let gain = (v(out2p) - v(out2n)) / (v(in2p) - v(in2n))
  let gre = real(gain)
  let gim = imag(gain)
  echo integrator2_hz $&hz
  echo integrator2_re $&gre
  echo integrator2_im $&gim
end
.endc
.end
