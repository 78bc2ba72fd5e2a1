* ==============================================================================
* integrator1.sp  --  first integrator with merged chopper
* ==============================================================================

.subckt integrator1 inp inn outp outn fbp fbn ck ckb rst ib vcmi vdd vss

* ------------------------------------------------------------------------------
* Bias mirror
* ------------------------------------------------------------------------------
* unit finger w=3u l=1u at 1 uA, gm/ID 17, vdsat 0.13 V cold
XMB    ib    ib    vdd   vdd   sg13_lv_pmos w=15u  l=1u   ng=5
XMT    ts    ib    vdd   vdd   sg13_lv_pmos w=48u  l=1u   ng=16
XMSP   outp  ib    vdd   vdd   sg13_lv_pmos w=45u  l=1u   ng=15
XMSN   outn  ib    vdd   vdd   sg13_lv_pmos w=45u  l=1u   ng=15
XMRF   cmtr  ib    vdd   vdd   sg13_lv_pmos w=6u   l=1u   ng=2
XMRC   tr    ib    vdd   vdd   sg13_lv_pmos w=6u   l=1u   ng=2

* ------------------------------------------------------------------------------
* gm stage
* ------------------------------------------------------------------------------
* gm/ID 18, long for gds at 1.08 V hot, 28 um2 each against island leakage
XMIP   o1p   inp   ts    vdd   sg13_lv_pmos w=30u  l=0.93u ng=8
XMIN   o1n   inn   ts    vdd   sg13_lv_pmos w=30u  l=0.93u ng=8

* cascodes, gm/ID 21, long for gds, 2.5 um fingers like the replica
XMCP   o1p   vcn   sp    vss   sg13_lv_nmos w=40u  l=3u   ng=16
XMCN   o1n   vcn   sn    vss   sg13_lv_nmos w=40u  l=3u   ng=16

* Cross-coupled pair at 1/80 of the input pair's current, fed from the same
* bias mirror. Its negative conductance cancels 73 to 83% of the gm-stage
* output conductance over the corners, which adds about 13 dB of gain. Above
* 100% the gm stage would latch.
XMXP   o1p   o1n   tx    vdd   sg13_lv_pmos w=0.9u l=1.4u
XMXN   o1n   o1p   tx    vdd   sg13_lv_pmos w=0.9u l=1.4u

* tail, 0.2 uA, long for area against mismatch
XMXT   tx    ib    vdd   vdd   sg13_lv_pmos w=0.95u l=2u

* CMFB triode devices, long for about 90 mV across them
* The gates sense fbp/fbn, so the common-mode loop breaks at the same ports as
* the signal loop. Short rppd links give the triode gates nets of their own
* (cmtp, cmtn, cmtr), which the saturation-margin check leaves out by name.
XRTP   fbp   cmtp  vss   rppd         w=0.5u l=10u  b=0
XRTN   fbn   cmtn  vss   rppd         w=0.5u l=10u  b=0
XMTPP  sp    cmtp  vss   vss   sg13_lv_nmos w=2u   l=8u
XMTPN  sp    cmtn  vss   vss   sg13_lv_nmos w=2u   l=8u
XMTNP  sn    cmtp  vss   vss   sg13_lv_nmos w=2u   l=8u
XMTNN  sn    cmtn  vss   vss   sg13_lv_nmos w=2u   l=8u

* ------------------------------------------------------------------------------
* CMFB reference
* ------------------------------------------------------------------------------
* The replica follower runs nine times the followers' current density, so cmtr
* sits about 0.1 V above a follower whose gate is at vcmi. The loop copies cmtr
* onto the outputs, which puts the gm-stage common mode near 0.35 V.
XMRS   vss   vcmi  cmtr  cmtr  sg13_lv_pmos w=1.2u l=0.5u

* Quarter-scale half circuit at 2 uA, with two triode devices in series. XMRI
* copies an input device with its gate on vcmi, so XMRC sees the drain voltage
* of XMT. Fed straight into vcn, XMRC ran 2 to 5% above the tail's share and
* left the outputs 28 mV under cmtr at fs_cold.
XMRI   vcn   vcmi  tr    vdd   sg13_lv_pmos w=7.5u l=0.93u ng=2
XMRR   vcn   vcn   sr    vss   sg13_lv_nmos w=10u  l=3u   ng=4
XMRT1  sr    cmtr  sr2   vss   sg13_lv_nmos w=2u   l=8u
XMRT2  sr2   cmtr  vss   vss   sg13_lv_nmos w=2u   l=8u

* ------------------------------------------------------------------------------
* Output chopper
* ------------------------------------------------------------------------------
XKOP1  o1p   ck    gp    vss   sg13_lv_nmos w=2u   l=0.13u
XKON1  o1n   ck    gn    vss   sg13_lv_nmos w=2u   l=0.13u
XKOP2  o1p   ckb   gn    vss   sg13_lv_nmos w=2u   l=0.13u
XKON2  o1n   ckb   gp    vss   sg13_lv_nmos w=2u   l=0.13u

* ------------------------------------------------------------------------------
* Compensation
* ------------------------------------------------------------------------------
* Cc sits after the output chopper, so the follower gates keep their level
* across chopper edges. The 5 kohm zero cancels the follower pole into C1.
XRZP   gp    ccp   vss   rppd         w=1u   l=19u  b=0
XRZN   gn    ccn   vss   rppd         w=1u   l=19u  b=0
XCCP1  ccp   vss   cap_cmim           w=50u  l=50u
XCCP2  ccp   vss   cap_cmim           w=50u  l=50u
XCCN1  ccn   vss   cap_cmim           w=50u  l=50u
XCCN2  ccn   vss   cap_cmim           w=50u  l=50u

* ------------------------------------------------------------------------------
* Source followers
* ------------------------------------------------------------------------------
* gm/ID 25, weak inversion for a low output level, own wells
XMFP   vss   gp    outp  outp  sg13_lv_pmos w=80u  l=0.5u ng=8
XMFN   vss   gn    outn  outn  sg13_lv_pmos w=80u  l=0.5u ng=8

* ------------------------------------------------------------------------------
* Merged chopper
* ------------------------------------------------------------------------------
* Minimum width, because the gate tunnelling of an on switch flows into the
* island. The 5 kohm on resistance at ss_cold sits behind the regulated input
* node and costs the loop only a few degrees.
XKIA1  inp   ck    pa    vss   sg13_lv_nmos w=0.5u l=0.13u
XKIB1  inn   ck    pb    vss   sg13_lv_nmos w=0.5u l=0.13u
XKIA2  inp   ckb   pb    vss   sg13_lv_nmos w=0.5u l=0.13u
XKIB2  inn   ckb   pa    vss   sg13_lv_nmos w=0.5u l=0.13u

* While both choppers are open, the bridge current charges inp and inn, and the
* gm stage runs its floating outputs apart. 0.5 pF a side slows the inputs.
* Only the virtual-ground error flips across an edge here, so it loads the
* bridge like 1 Mohm, far less than a capacitor on o1p/o1n would.
XCIP   inp   vss   cap_cmim           w=18.4u l=18.4u
XCIN   inn   vss   cap_cmim           w=18.4u l=18.4u

* ------------------------------------------------------------------------------
* C1
* ------------------------------------------------------------------------------
* 12 units of 8.3 pF a side, under the 5625 um2 MIM limit, top plates on pa/pb
XC1A01 pa    fbp   cap_cmim           w=74.5u l=74.5u
XC1A02 pa    fbp   cap_cmim           w=74.5u l=74.5u
XC1A03 pa    fbp   cap_cmim           w=74.5u l=74.5u
XC1A04 pa    fbp   cap_cmim           w=74.5u l=74.5u
XC1A05 pa    fbp   cap_cmim           w=74.5u l=74.5u
XC1A06 pa    fbp   cap_cmim           w=74.5u l=74.5u
XC1A07 pa    fbp   cap_cmim           w=74.5u l=74.5u
XC1A08 pa    fbp   cap_cmim           w=74.5u l=74.5u
XC1A09 pa    fbp   cap_cmim           w=74.5u l=74.5u
XC1A10 pa    fbp   cap_cmim           w=74.5u l=74.5u
XC1A11 pa    fbp   cap_cmim           w=74.5u l=74.5u
XC1A12 pa    fbp   cap_cmim           w=74.5u l=74.5u
XC1B01 pb    fbn   cap_cmim           w=74.5u l=74.5u
XC1B02 pb    fbn   cap_cmim           w=74.5u l=74.5u
XC1B03 pb    fbn   cap_cmim           w=74.5u l=74.5u
XC1B04 pb    fbn   cap_cmim           w=74.5u l=74.5u
XC1B05 pb    fbn   cap_cmim           w=74.5u l=74.5u
XC1B06 pb    fbn   cap_cmim           w=74.5u l=74.5u
XC1B07 pb    fbn   cap_cmim           w=74.5u l=74.5u
XC1B08 pb    fbn   cap_cmim           w=74.5u l=74.5u
XC1B09 pb    fbn   cap_cmim           w=74.5u l=74.5u
XC1B10 pb    fbn   cap_cmim           w=74.5u l=74.5u
XC1B11 pb    fbn   cap_cmim           w=74.5u l=74.5u
XC1B12 pb    fbn   cap_cmim           w=74.5u l=74.5u

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
* The follower gates are shorted rather than the outputs, because an NMOS at
* 0.8 V would not turn on at 1.08 V. Matched followers then give equal outputs.
XRIP   inp   rst   vcmi  vss   sg13_lv_nmos w=2u   l=0.13u
XRIN   inn   rst   vcmi  vss   sg13_lv_nmos w=2u   l=0.13u
XRPL   pa    rst   pb    vss   sg13_lv_nmos w=2u   l=0.13u
XRGT   gp    rst   gn    vss   sg13_lv_nmos w=4u   l=0.13u

.ends integrator1
