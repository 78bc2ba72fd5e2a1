* ==============================================================================
* driver.sp  --  complementary bridge drive, two inverter chains
* ==============================================================================

.subckt driver inp inn drvp drvn vdd vss

* ------------------------------------------------------------------------------
* Positive chain
* ------------------------------------------------------------------------------
* input stage, light load on the logic buffer
XMinpn   midp     inp      vss      vss      sg13_lv_nmos w=0.5u  l=0.13u
XMinpp   midp     inp      vdd      vdd      sg13_lv_pmos w=1.3u  l=0.13u
* output stage, about 0.4 kohm each way against the 50 kohm arm
XMoutpn  drvp     midp     vss      vss      sg13_lv_nmos w=2u    l=0.13u
XMoutpp  drvp     midp     vdd      vdd      sg13_lv_pmos w=5.2u  l=0.13u

* ------------------------------------------------------------------------------
* Negative chain
* ------------------------------------------------------------------------------
XMinnn   midn     inn      vss      vss      sg13_lv_nmos w=0.5u  l=0.13u
XMinnp   midn     inn      vdd      vdd      sg13_lv_pmos w=1.3u  l=0.13u
XMoutnn  drvn     midn     vss      vss      sg13_lv_nmos w=2u    l=0.13u
XMoutnp  drvn     midn     vdd      vdd      sg13_lv_pmos w=5.2u  l=0.13u

* ------------------------------------------------------------------------------
* Wiring estimates
* ------------------------------------------------------------------------------
* 5 fF inside the cell, 30 fF of route to each bridge arm
Cwmidp   midp     vss      5f
Cwmidn   midn     vss      5f
Cwdrvp   drvp     vss      30f
Cwdrvn   drvn     vss      30f

.ends driver
