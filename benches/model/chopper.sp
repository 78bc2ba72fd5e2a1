* chopper clock delays, loaded by integrator1
* ==============================================================================
* chopper.sp  --  chopper clock delays for the model
* ==============================================================================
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
vrst     rst      0        0

* dem from the logic, 200 ps edges through 200 ohm and a kit buffer
vdem     l_dem    0        pulse(0 @vdd@ 1u 200p 200p 999.8n 2u)
rdem     l_dem    p_dem    200
xbuf_dem dem_b    p_dem    vdd      0        sg13g2_buf_2
xchopclk dem_b    ck       ckb      vdd      0        chopclk

* integrator1 as the leak bench holds it, trim code 1
vdrvp    drvp_src 0        @vmid@
vdrvn    drvn_src 0        @vmid@
rdrvp    drvp_src drvp     200
rdrvn    drvn_src drvn     200
vtrim0   trim0    0        @vdd@
vtrim1   trim1    0        0
xbridge  drvp     drvn     inp      inn      trim0    trim1    0        bridge
xint1    inp inn outp outn outp outn ck ckb rst ib vcmi vdd 0 integrator1
rholdp   inp      vcmi     100meg
rholdn   inn      vcmi     100meg

* With the bias block in place the first Newton solve of this operating point
* fails at ss_cold and every gmin and source step after it, and ngspice falls
* back to a transient one. Going straight to gmin stepping converges.
.option noopiter

.control
save v(p_dem) v(ck) v(ckb)
tran 10p 2.5u 0 1n
wrdata chopper.txt v(p_dem) v(ck) v(ckb)
.endc
.end
