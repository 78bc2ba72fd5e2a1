* ==============================================================================
* bias.sp  --  constant-gm bias with start-up
* ==============================================================================
* The core resistor is rsil like the bridge arms. Every output current is a
* copy of the core current, about n VT ln(4) / R, so the 1/gm of integrator1
* tracks the bridge resistors and moves the loop gain only.

.subckt bias en ib1 ib2 ib3 vcmi vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMenp    enb      en       vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u
XMenn    enb      en       vss      vss      sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Core, 1 uA a branch
* ------------------------------------------------------------------------------
* gm/ID 18, long against DIBL
XM1      ngate    ngate    vss      vss      sg13_lv_nmos w=2u    l=2u
* K = 4, gm/ID 26
XM2      pgate    ngate    rsource  vss      sg13_lv_nmos w=2u    l=2u    m=4
* 70 kohm, 20 legs
XR1      rsource  vss      vss      rsil         w=0.5u  l=259u  b=19
* gm/ID 12, moderate inversion for mirror accuracy
XM3      pgate    pgate    vdd      vdd      sg13_lv_pmos w=2u    l=2u
XM4      ngate    pgate    vdd      vdd      sg13_lv_pmos w=2u    l=2u

* power-down clamps
XMoffp   pgate    en       vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u
XMoffn   ngate    enb      vss      vss      sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* kick is charged to vdd while en is low. After en rises, XMkick pulls the
* PMOS gates down until XMsense, a copy of M1, discharges kick, so no current
* stays in the start-up path once the core runs. The core needs this kick at
* the cold corners. kick and the clamped gates settle within 2 ns of en falling
* at every corner, and en must be low for at least 1 us before each start.
XMcharge kick     en       vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u
* weak pull-down, bounded overshoot
XMkick   pgate    kick     kickgnd  vss      sg13_lv_nmos w=0.5u  l=0.5u
XMkicken kickgnd  en       vss      vss      sg13_lv_nmos w=0.5u  l=0.13u
* half of M1, ends the kick in tens of ns
XMsense  kick     ngate    vss      vss      sg13_lv_nmos w=1u    l=2u

* ------------------------------------------------------------------------------
* Output sinks
* ------------------------------------------------------------------------------
* 5 and 2 times M1, less 16 % for DIBL at 0.7 V, vdsat 0.13 V
XMib1    ib1      ngate    vss      vss      sg13_lv_nmos w=1.72u l=2u    m=5
XMib2    ib2      ngate    vss      vss      sg13_lv_nmos w=1.68u l=2u    m=2
XMib3    ib3      ngate    vss      vss      sg13_lv_nmos w=1.68u l=2u    m=2

* Hold the integrators' mirror gates at vdd while en is low. Left floating, ib1
* settles about 0.14 V below vdd on the sinks' leakage, and integrator1's 1:10
* mirrors turn that into 0.8 uA at ff_hot.
XMib1off ib1      en       vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u
XMib2off ib2      en       vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* vcmi reference
* ------------------------------------------------------------------------------
* vcmi is a fixed fraction of vdd. A flipped voltage follower copies the
* divider tap. XMdrop, at the follower's current density and source voltage,
* lifts the tap by one vgs so that the follower's own vgs cancels.
*
* The follower's shunt device is an NMOS to vss, so vcmi can sink the charge
* that C1 pushes into it while the integrator outputs rise at wake-up. XMlevel
* lifts fdrain one vgs above the shunt gate, which keeps XMfollow saturated at
* the slow corner. When the outputs fall again, C1 pulls charge out of vcmi,
* and the source assist below takes over from the tail current.

* divider, 1.9 Mohm over 0.44 Mohm, 0.5 uA
XMdiv    divtop   enb      vdd      vdd      sg13_lv_pmos w=1u    l=0.13u
XR2      divtop   divtap   vss      rppd         w=0.5u  l=133u  b=27
XR3      divtap   vss      vss      rppd         w=0.5u  l=29.95u b=27

* level shift, 0.25 uA, returned to vss so the tap carries none of it
XMshift  fgate    pgate    vdd      vdd      sg13_lv_pmos w=0.5u  l=2u
XMdrop   fgate    fgate    divtap   vss      sg13_lv_nmos w=1u    l=2u
XMreturn divtap   ngate    vss      vss      sg13_lv_nmos w=0.5u  l=2u
XMgoff   fgate    enb      vss      vss      sg13_lv_nmos w=0.3u  l=0.13u

* follower, 2 uA, the density of XMdrop
XMtail   fdrain   pgate    vdd      vdd      sg13_lv_pmos w=2u    l=2u    m=2
XMfollow fdrain   fgate    vcmi     vss      sg13_lv_nmos w=1u    l=2u    m=8
* 1 uA, long for a large vgs
XMlevel  vdd      fdrain   sgate    vss      sg13_lv_nmos w=0.6u  l=4u
* twice the first cut's current, which left the sgate pole near the shunt
* loop's crossing at ff_cold with a light load
XMlsink  sgate    ngate    vss      vss      sg13_lv_nmos w=1u    l=2u    m=2
* weak inversion at rest, sinks 0.3 mA with its gate at 0.6 V
XMshunt  vcmi     sgate    vss      vss      sg13_lv_nmos w=10u   l=0.5u
* fdrain is held low, not high, so XMcmpa is off while XMtoff grounds ctail
XMdoff   fdrain   enb      vss      vss      sg13_lv_nmos w=0.3u  l=0.13u
XMvoff   vcmi     enb      vss      vss      sg13_lv_nmos w=0.5u  l=0.13u

* source assist
* fref copies the resting fdrain at a quarter of the current density, about
* 0.15 V lower. fdrain falls that far only once vcmi is pulled a few mV low.
* The pair then steers its tail into XMpd, and XMpush sources up to 20 uA. At
* rest XMpush carries about 0.4 uA.
XMrtop   fref     pgate    vdd      vdd      sg13_lv_pmos w=0.5u  l=2u
XMrlevel fref     fref     rmid     vss      sg13_lv_nmos w=1.2u  l=4u
* half the shunt's width keeps this diode 70 mV into saturation at tt
XMrshunt rmid     rmid     vss      vss      sg13_lv_nmos w=5u    l=0.5u
* 1 uA pair, small so that fdrain stays fast
XMcmpa   vdd      fdrain   ctail    vss      sg13_lv_nmos w=0.5u  l=0.5u
XMcmpb   pd       fref     ctail    vss      sg13_lv_nmos w=0.5u  l=0.5u
XMctail  ctail    ngate    vss      vss      sg13_lv_nmos w=2u    l=2u
* 1 to 20 mirror, short for a fast pd node, more gain would ring with 10 pF
XMpd     pd       pd       vdd      vdd      sg13_lv_pmos w=0.5u  l=0.2u
XMpush   vcmi     pd       vdd      vdd      sg13_lv_pmos w=0.5u  l=0.2u  m=20

* power-down clamps, without them the converter's operating point fails
XMpoff   pd       en       vdd      vdd      sg13_lv_pmos w=0.5u  l=0.13u
XMroff   fref     enb      vss      vss      sg13_lv_nmos w=0.3u  l=0.13u
XMtoff   ctail    enb      vss      vss      sg13_lv_nmos w=0.3u  l=0.13u

* decoupling, 10 pF, behind 2 kohm to damp the follower loop
XR4      vcmi     decap    vss      rppd         w=1u    l=7.5u
XC1      decap    vss      cap_cmim     w=57.7u l=57.7u
XC2      decap    vss      cap_cmim     w=57.7u l=57.7u

* ------------------------------------------------------------------------------
* Wiring estimates
* ------------------------------------------------------------------------------
* 20 fF on each long gate net, 10 fF on sgate, decoupling bottom plates on vss
Cwngate  ngate    vss      20f
Cwpgate  pgate    vss      20f
Cwsgate  sgate    vss      10f
Cwvcmi   vcmi     vss      30f

.ends bias
