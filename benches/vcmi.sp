papwin vcmi buffer load steps
* ==============================================================================
* vcmi.sp  --  vcmi buffer stability from load steps
* ==============================================================================
.include spice/bias.sp

.param vdd=1.2 tchip=27 tbridge=27
.param cload=1p istep=1u
.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply and enable
* ------------------------------------------------------------------------------
Vdd      vdd_net  0        {vdd}
Ven      en_pad   0        {vdd}
xbuf     en       en_pad   vdd_net  0        sg13g2_buf_2

* ------------------------------------------------------------------------------
* Bias and loads
* ------------------------------------------------------------------------------
xbias    en       ib1      ib2      ib3      vcmi     vdd_net  0        bias
XMload1  ib1      ib1      vdd_net  vdd_net  sg13_lv_pmos w=4u l=1u
XMload2  ib2      ib2      vdd_net  vdd_net  sg13_lv_pmos w=4u l=1u
Vspare   ib3      0        0

* After the release vcmi drives only the CMFB replica gate of integrator1. In
* reset it also carries the input island, about 100 pF a side behind the
* reset switches, lumped here as 100 pF on vcmi. Each load is stepped both
* ways, 1 uA at rest and 10 uA in reset, which engages the source assist.
Cload    vcmi     0        {cload}

* drawn from vcmi, then pushed into it, each for 10 us, 10 ns edges
Iload    vcmi     0        pwl(0 0 4u 0 4.01u {istep} 14u {istep} 14.01u 0 24u 0 24.01u {-istep} 34u {-istep} 34.01u 0 44u 0)

.save v(vcmi)

.control
set wr_singlescale
set wr_vecnames
alterparam cload = 1p
alterparam istep = 1u
reset
tran 2n 44u 0 2n
wrdata vcmi_rest.txt v(vcmi)

alterparam cload = 100p
alterparam istep = 10u
reset
tran 2n 44u 0 2n
wrdata vcmi_reset.txt v(vcmi)
.endc

.end
