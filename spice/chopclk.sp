* ==============================================================================
* chopclk.sp  --  non-overlapping chopper clocks from dem
* ==============================================================================
* Each clock may rise only after the other has fallen at the output and its
* delayed copy has followed. The delays are rppd and MIM, so the gap varies
* with RC more than with transistor speed. They sit in the feedback only, so
* the falling edges follow dem within two gate delays.

.subckt chopclk dem ck ckb vdd vss

* ------------------------------------------------------------------------------
* Input
* ------------------------------------------------------------------------------
XMinvn   demb     dem      vss      vss      sg13_lv_nmos w=0.5u  l=0.13u
XMinvp   demb     dem      vdd      vdd      sg13_lv_pmos w=1.2u  l=0.13u

* ------------------------------------------------------------------------------
* ck side
* ------------------------------------------------------------------------------
* NAND of dem and the inverted late ckb, series NMOS doubled
XMnandan ckstack  dem      vss      vss      sg13_lv_nmos w=1u    l=0.13u
XMnandbn cknand   ckbdel   ckstack  vss      sg13_lv_nmos w=1u    l=0.13u
XMnandap cknand   dem      vdd      vdd      sg13_lv_pmos w=1.2u  l=0.13u
XMnandbp cknand   ckbdel   vdd      vdd      sg13_lv_pmos w=1.2u  l=0.13u

* output, 100 fF of chopper gates in under 1 ns
XMoutan  ck       cknand   vss      vss      sg13_lv_nmos w=1u    l=0.13u
XMoutap  ck       cknand   vdd      vdd      sg13_lv_pmos w=2.6u  l=0.13u

* late copy, 10 kohm and 75 fF, both clocks under 0.6 V for 0.6 to 1.4 ns
XRckdel  ck       ckrc     vss      rppd         w=0.5u  l=20u
XCckdel  ckrc     vss      cap_cmim     w=7u    l=7u
XMdelan  ckdel    ckrc     vss      vss      sg13_lv_nmos w=0.3u  l=0.13u
XMdelap  ckdel    ckrc     vdd      vdd      sg13_lv_pmos w=3u    l=0.13u

* ------------------------------------------------------------------------------
* ckb side
* ------------------------------------------------------------------------------
XMnandcn ckbstack demb     vss      vss      sg13_lv_nmos w=1u    l=0.13u
XMnanddn ckbnand  ckdel    ckbstack vss      sg13_lv_nmos w=1u    l=0.13u
XMnandcp ckbnand  demb     vdd      vdd      sg13_lv_pmos w=1.2u  l=0.13u
XMnanddp ckbnand  ckdel    vdd      vdd      sg13_lv_pmos w=1.2u  l=0.13u

XMoutbn  ckb      ckbnand  vss      vss      sg13_lv_nmos w=1u    l=0.13u
XMoutbp  ckb      ckbnand  vdd      vdd      sg13_lv_pmos w=2.6u  l=0.13u

XRckbdel ckb      ckbrc    vss      rppd         w=0.5u  l=20u
XCckbdel ckbrc    vss      cap_cmim     w=7u    l=7u
XMdelbn  ckbdel   ckbrc    vss      vss      sg13_lv_nmos w=0.3u  l=0.13u
XMdelbp  ckbdel   ckbrc    vdd      vdd      sg13_lv_pmos w=3u    l=0.13u

* ------------------------------------------------------------------------------
* Wiring estimates
* ------------------------------------------------------------------------------
* 3 fF a local net, MIM bottom plates on vss
Cwcknand  cknand   vss     3f
Cwckbnand ckbnand  vss     3f
Cwckdel   ckdel    vss     3f
Cwckbdel  ckbdel   vss     3f

.ends chopclk
