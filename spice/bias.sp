* ==============================================================================
* bias.sp  --  constant-gm bias with start-up
* ==============================================================================
* The core resistor is rsil like the bridge arms. Every output current is a
* copy of the core current, nVT ln(4) / R, so the 1/gm of integrator1 tracks
* the bridge resistors and moves the loop gain only.

.subckt bias en ib1 ib2 ib3 vcmi vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
XMenp   enb     en      vdd     vdd     sg13_lv_pmos w=0.5u  l=0.13u
XMenn   enb     en      vss     vss     sg13_lv_nmos w=0.3u  l=0.13u

* ------------------------------------------------------------------------------
* Core, 1 uA a branch
* ------------------------------------------------------------------------------
* gm/ID 19, 0.5 uA/um, long for low DIBL
XM1     ngate   ngate   vss     vss     sg13_lv_nmos w=2u    l=2u
* four times M1, K = 4
XM2     pgate   ngate   rsource vss     sg13_lv_nmos w=2u    l=2u    m=4
* 70 kohm, 20 legs of 0.5 um rsil
XR1     rsource vss     vss     rsil         w=0.5u  l=259u  b=19
* gm/ID 12, moderate inversion for mirror accuracy
XM3     pgate   pgate   vdd     vdd     sg13_lv_pmos w=2u    l=2u
XM4     ngate   pgate   vdd     vdd     sg13_lv_pmos w=2u    l=2u

* power-down clamps
XMoffp  pgate   en      vdd     vdd     sg13_lv_pmos w=0.5u  l=0.13u
XMoffn  ngate   enb     vss     vss     sg13_lv_nmos w=0.5u  l=0.13u

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* kick is charged to vdd while en is low. After en rises, XMkick pulls the
* PMOS gates down until XMsense, a copy of M1, discharges kick, so no current
* stays in the start-up path once the core runs.
XMcharge kick   en      vdd     vdd     sg13_lv_pmos w=0.5u  l=0.13u
* weak pull-down, short kick, bounded overshoot
XMkick  pgate   kick    kickgnd vss     sg13_lv_nmos w=0.5u  l=0.5u
XMkicken kickgnd en     vss     vss     sg13_lv_nmos w=0.5u  l=0.13u
* half of M1, sets the kick length
XMsense kick    ngate   vss     vss     sg13_lv_nmos w=1u    l=2u

* ------------------------------------------------------------------------------
* Output sinks
* ------------------------------------------------------------------------------
* 5 x M1, vdsat 0.12 V keeps 0.4 V compliance
XMib1   ib1     ngate   vss     vss     sg13_lv_nmos w=1.72u l=2u    m=5
XMib2   ib2     ngate   vss     vss     sg13_lv_nmos w=1.68u l=2u    m=2
XMib3   ib3     ngate   vss     vss     sg13_lv_nmos w=1.68u l=2u    m=2

* ------------------------------------------------------------------------------
* vcmi reference
* ------------------------------------------------------------------------------
* vcmi is a fixed fraction of vdd. A flipped voltage follower copies the
* divider tap, and XMdrop, at the follower's current density, level-shifts the
* tap up by one vgs so that the follower's own vgs cancels.

* divider, 0.5 uA, rppd for the ratio only
XMdiv   divtop  enb     vdd     vdd     sg13_lv_pmos w=1u    l=0.13u
XR2     divtop  divtap  vss     rppd         w=0.5u  l=133u  b=27
XR3     divtap  vss     vss     rppd         w=0.5u  l=29.25u b=27

* level shift, 0.25 uA at the density of XMfollow, and its return
XMshift fgate   pgate   vdd     vdd     sg13_lv_pmos w=0.5u  l=2u
XMdrop  fgate   fgate   divtap  vss     sg13_lv_nmos w=1u    l=2u
XMreturn divtap ngate   vss     vss     sg13_lv_nmos w=0.5u  l=2u
XMgoff  fgate   enb     vss     vss     sg13_lv_nmos w=0.3u  l=0.13u

* follower, 0.5 uA in XMfollow, 5 uA sink
XMtail  fdrain  pgate   vdd     vdd     sg13_lv_pmos w=1u    l=2u
XMfollow fdrain fgate   vcmi    vss     sg13_lv_nmos w=2u    l=2u
* gm/ID 25, sources up to tens of uA
XMsource vcmi   fdrain  vdd     vdd     sg13_lv_pmos w=4u    l=0.5u
XMsink  vcmi    ngate   vss     vss     sg13_lv_nmos w=2u    l=2u    m=5
XMdoff  fdrain  en      vdd     vdd     sg13_lv_pmos w=0.5u  l=0.13u
XMvoff  vcmi    enb     vss     vss     sg13_lv_nmos w=0.5u  l=0.13u

* decoupling, 10 pF, with a 2 kohm series zero for phase margin
XR4     vcmi    decap   vss     rppd         w=1u    l=7.5u
XC1     decap   vss     cap_cmim     w=57.7u l=57.7u
XC2     decap   vss     cap_cmim     w=57.7u l=57.7u

* ------------------------------------------------------------------------------
* Wiring estimates
* ------------------------------------------------------------------------------
* 20 fF on each long gate net, 5 fF bottom plate a pF on the decoupling
Cwn     ngate   vss     20f
Cwp     pgate   vss     20f
Cwdec   decap   vss     50f

.ends bias
