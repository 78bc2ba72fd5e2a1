* bias block operating point, outputs on diode loads
* ==============================================================================
* bias.sp  --  bias block operating point for the model
* ==============================================================================
.include "@header@"
.include "@netlist@"
.include "@top@"
.include "@stdcells@"
.option method=gear reltol=1e-4

.param tbridge=@tbridge@
vdd      vdd      0        @vdd@

* bias block, en held high through a kit buffer, ib3 tied low
ven      en_src   0        @vdd@
ren      en_src   en_pad   200
xbuf_en  en       en_pad   vdd      0        sg13g2_buf_2
xbias    en       ib1      ib2      0        vcmi     vdd      0        bias
.nodeset v(xbias.ngate)=0.3

* diodes in place of the integrators' input mirrors
vsense1  load1    ib1      0
vsense2  load2    ib2      0
xmload1  load1    load1    vdd      vdd      sg13_lv_pmos w=4u l=1u
xmload2  load2    load2    vdd      vdd      sg13_lv_pmos w=4u l=1u

.control
op
let values = vector(3)
let values[0] = i(vsense1)
let values[1] = i(vsense2)
let values[2] = v(vcmi)
echo bias_op $&values
.endc
.end
