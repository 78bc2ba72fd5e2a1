* bridge admittances at the odd harmonics of 500 kHz
* ==============================================================================
* bridge.sp  --  bridge admittances at each temperature pair
* ==============================================================================
.include "@header@"
.include "@netlist@"
.include "@top@"
.include "@stdcells@"
.option method=gear reltol=1e-4

.param tbridge=27 trim0=0 trim1=0 rdrive=@drive_ohm@ vcm=@vcmi@

* short-circuit current per volt of differential drive behind the driver
vdp      src_p    0        dc @vmid@ ac 0.5 0
vdn      src_n    0        dc @vmid@ ac 0.5 180
rdp      src_p    drv_p    {rdrive}
rdn      src_n    drv_n    {rdrive}
vop      out_p    0        dc {vcm}
von      out_n    0        dc {vcm}
vt0      t0       0        dc {trim0 * @vdd@}
vt1      t1       0        dc {trim1 * @vdd@}
xy       drv_p    drv_n    out_p    out_n    t0       t1       0        bridge

* output admittance, drive ends at AC ground through the driver
vgp      ground_p 0        dc @vmid@
vgn      ground_n 0        dc @vmid@
rgp      ground_p ends_p   {rdrive}
rgn      ground_n ends_n   {rdrive}
vyp      yo_p     0        dc {vcm} ac 0.5 0
vyn      yo_n     0        dc {vcm} ac 0.5 180
xo       ends_p   ends_n   yo_p     yo_n     t0       t1       0        bridge

.control
* A leading zero in each list keeps a single code or pair a vector, since
* ngspice refuses to index a vector of length one. The loops start at 1.
compose codes values (0) @codes@
compose bits0 values (0) @bits0@
compose bits1 values (0) @bits1@
compose chips values (0) @chips@
compose bridges values (0) @bridges@
compose drives values (0) @drives@
compose vcms values (0) @vcms@

* every code at every pair of chip and bridge temperature
let c = 1
while c < length(codes)
  let code = codes[c]
  let b0 = bits0[c]
  let b1 = bits1[c]
  let k = 1
  while k < length(chips)
    let tc = chips[k]
    let tb = bridges[k]
    let rd = drives[k]
    let vc = vcms[k]
    alterparam trim0 = $&b0
    alterparam trim1 = $&b1
    alterparam tchip = $&tc
    alterparam tbridge = $&tb
    alterparam rdrive = $&rd
    alterparam vcm = $&vc
    reset
    option temp = $&tc
    ac @sweep@
    let ydiff = i(vop) - i(von)
    let ycommon = i(vop) + i(von)
    let balance = mag(ycommon[0]) / mag(ydiff[0])
    let yre = real(ydiff)
    let yim = imag(ydiff)
    let yout = (i(vyn) - i(vyp)) / 2
    let yore = real(yout)
    let yoim = imag(yout)
    if balance < 0.01
      echo bridge_y_re $&code $&tc $&tb $&yre
      echo bridge_y_im $&code $&tc $&tb $&yim
      echo bridge_yout_re $&code $&tc $&tb $&yore
      echo bridge_yout_im $&code $&tc $&tb $&yoim
    else
      echo no figure: bridge current not antisymmetric at code $&code, chip $&tc C, bridge $&tb C
    end
    let k = k + 1
  end
  let c = c + 1
end

* reference point for the flicker estimate and the noise check
alterparam trim0 = @reference_bit0@
alterparam trim1 = @reference_bit1@
alterparam tchip = @reference_c@
alterparam tbridge = @reference_c@
alterparam rdrive = @drive_ohm@
alterparam vcm = @vcmi@
reset
option temp = @reference_c@
ac @sweep@
let hz = real(frequency)
echo frequencies $&hz
let yout = (i(vyn) - i(vyp)) / 2
let yore = real(yout)
let yoim = imag(yout)
echo reference_yout_re $&yore
echo reference_yout_im $&yoim
let drive = 0 - i(vdp)
let arm = v(xy.armp)
let node = v(xy.xp)
let out = i(vop)
let values = vector(8)
let values[0] = real(drive[0])
let values[1] = imag(drive[0])
let values[2] = real(arm[0])
let values[3] = imag(arm[0])
let values[4] = real(node[0])
let values[5] = imag(node[0])
let values[6] = real(out[0])
let values[7] = imag(out[0])
echo reference_arm $&values
.endc
.end
