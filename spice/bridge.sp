* ==============================================================================
* bridge.sp  --  differential Wien bridge with 2-bit capacitor trim
* ==============================================================================
* Each series arm runs drive, R, Cs, X, so every node stays inside the rails.
* The bridge resistors sit at tbridge while the rest of the chip is at tchip.
* Code 2*trim1 + trim0 gives 5.6 + 0.8*code pF on every Cs and Cp.
*
* X has no DC path other than Rout into the floating input island, so every
* device on X is sized for leakage first. The Cs switches are narrow, because
* the gate current of an on switch flows into X. Each Cp switch is a stack of
* three, which cuts the off current from X to vss. A PMOS keeper gated by the
* same bit shorts each switched capacitor while it is off, and no plate floats.
* Its well sits on the node that its plate follows.

.subckt bridge drvp drvn outp outn trim0 trim1 vss

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------
* 50.0 kohm at 27 C, 20 legs
XRseriesp  drvp       armp       vss        rsil         w=0.5u   l=184.95u b=19 trise={tbridge - tchip}
XRoutp     xp         outp       vss        rsil         w=0.5u   l=184.95u b=19 trise={tbridge - tchip}

* fixed 5.6 pF, Cs bottom plate on X, Cp bottom plate on vss
XCsp       armp       xp         cap_cmim   w=61.05u l=61.05u
XCpp       xp         vss        cap_cmim   w=61.05u l=61.05u

* Cs trim
XCs0p      armp       series0p   cap_cmim   w=23.04u l=23.04u
XCs1p      armp       series1p   cap_cmim   w=32.61u l=32.61u
* 6 kohm at 0.25 V, same RC for both bits, 15 pA of gate current at ff_hot
XMs0p      series0p   trim0      xp         vss        sg13_lv_nmos w=0.2u  l=0.13u
XMs1p      series1p   trim1      xp         vss        sg13_lv_nmos w=0.4u  l=0.13u
* long, so the off keeper stays shut while armp peaks near vdd
XMks0p     series0p   trim0      armp       armp       sg13_lv_pmos w=0.15u l=2u
XMks1p     series1p   trim1      armp       armp       sg13_lv_pmos w=0.15u l=2u

* Cp trim
XCp0p      xp         shunt0p    cap_cmim   w=23.04u l=23.04u
XCp1p      xp         shunt1p    cap_cmim   w=32.61u l=32.61u
* three in series, 7 kohm in all, gate current of an on stack goes to vss
XMpt0p     shunt0p    trim0      upper0p    vss        sg13_lv_nmos w=0.3u  l=0.13u
XMpm0p     upper0p    trim0      lower0p    vss        sg13_lv_nmos w=0.3u  l=0.13u
XMpb0p     lower0p    trim0      vss        vss        sg13_lv_nmos w=0.3u  l=0.13u
XMpt1p     shunt1p    trim1      upper1p    vss        sg13_lv_nmos w=0.6u  l=0.13u
XMpm1p     upper1p    trim1      lower1p    vss        sg13_lv_nmos w=0.6u  l=0.13u
XMpb1p     lower1p    trim1      vss        vss        sg13_lv_nmos w=0.6u  l=0.13u
* DC level only, minimum size
XMkp0p     shunt0p    trim0      xp         xp         sg13_lv_pmos w=0.15u l=0.13u
XMkp1p     shunt1p    trim1      xp         xp         sg13_lv_pmos w=0.15u l=0.13u

* wire 20 fF a net, Metal5 bottom plates about 8 aF/um2
Cwarmp     armp       vss        20f
Cwxp       xp         vss        50f
Cwseries0p series0p   vss        4f
Cwseries1p series1p   vss        9f
Cwshunt0p  shunt0p    vss        4f
Cwshunt1p  shunt1p    vss        9f
Cwoutp     outp       vss        20f

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------
* resistors
XRseriesn  drvn       armn       vss        rsil         w=0.5u   l=184.95u b=19 trise={tbridge - tchip}
XRoutn     xn         outn       vss        rsil         w=0.5u   l=184.95u b=19 trise={tbridge - tchip}

* fixed capacitors
XCsn       armn       xn         cap_cmim   w=61.05u l=61.05u
XCpn       xn         vss        cap_cmim   w=61.05u l=61.05u

* Cs trim
XCs0n      armn       series0n   cap_cmim   w=23.04u l=23.04u
XCs1n      armn       series1n   cap_cmim   w=32.61u l=32.61u
XMs0n      series0n   trim0      xn         vss        sg13_lv_nmos w=0.2u  l=0.13u
XMs1n      series1n   trim1      xn         vss        sg13_lv_nmos w=0.4u  l=0.13u
XMks0n     series0n   trim0      armn       armn       sg13_lv_pmos w=0.15u l=2u
XMks1n     series1n   trim1      armn       armn       sg13_lv_pmos w=0.15u l=2u

* Cp trim
XCp0n      xn         shunt0n    cap_cmim   w=23.04u l=23.04u
XCp1n      xn         shunt1n    cap_cmim   w=32.61u l=32.61u
XMpt0n     shunt0n    trim0      upper0n    vss        sg13_lv_nmos w=0.3u  l=0.13u
XMpm0n     upper0n    trim0      lower0n    vss        sg13_lv_nmos w=0.3u  l=0.13u
XMpb0n     lower0n    trim0      vss        vss        sg13_lv_nmos w=0.3u  l=0.13u
XMpt1n     shunt1n    trim1      upper1n    vss        sg13_lv_nmos w=0.6u  l=0.13u
XMpm1n     upper1n    trim1      lower1n    vss        sg13_lv_nmos w=0.6u  l=0.13u
XMpb1n     lower1n    trim1      vss        vss        sg13_lv_nmos w=0.6u  l=0.13u
XMkp0n     shunt0n    trim0      xn         xn         sg13_lv_pmos w=0.15u l=0.13u
XMkp1n     shunt1n    trim1      xn         xn         sg13_lv_pmos w=0.15u l=0.13u

* wiring and bottom plates
Cwarmn     armn       vss        20f
Cwxn       xn         vss        50f
Cwseries0n series0n   vss        4f
Cwseries1n series1n   vss        9f
Cwshunt0n  shunt0n    vss        4f
Cwshunt1n  shunt1n    vss        9f
Cwoutn     outn       vss        20f

.ends bridge
