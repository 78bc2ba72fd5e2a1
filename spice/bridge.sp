* ==============================================================================
* bridge.sp  --  differential Wien bridge with 2-bit capacitor trim
* ==============================================================================
* Each series arm runs drive, R, Cs, X, so every node stays inside the rails.
* The bridge resistors sit at tbridge while the rest of the chip is at tchip.
* Code 2*trim1 + trim0 gives 5.6 + 0.8*code pF on every Cs and Cp.
*
* The trim switches are NMOS, on for a set bit. A Cs switch sits on the X side,
* the lower plate, and a Cp switch on vss, where its gate drive is largest.
* With no complement of the trim bits inside the bridge, a PMOS keeper gated by
* the same bit shorts each switched capacitor while it is off, so no plate
* floats. Each keeper's well sits on the node that its capacitor follows.

.subckt bridge drvp drvn outp outn trim0 trim1 vss

* ------------------------------------------------------------------------------
* Positive side
* ------------------------------------------------------------------------------
* 50.0 kohm at 27 C, 20 legs of 0.5 um rsil
XRseriesp drvp     armp      vss       rsil     w=0.5u   l=184.95u b=19 trise={tbridge - tchip}
XRoutp    xp       outp      vss       rsil     w=0.5u   l=184.95u b=19 trise={tbridge - tchip}

* fixed 5.6 pF, bottom plate of Cs on X, of Cp on vss
XCsp      armp     xp        cap_cmim w=61.05u l=61.05u
XCpp      xp       vss       cap_cmim w=61.05u l=61.05u

* Cs trim
XCs0p     armp     series0p  cap_cmim w=23.04u l=23.04u
XCs1p     armp     series1p  cap_cmim w=32.61u l=32.61u
* on resistance times C equal for both bits
XMs0p     series0p trim0     xp        vss      sg13_lv_nmos w=2u   l=0.13u
XMs1p     series1p trim1     xp        vss      sg13_lv_nmos w=4u   l=0.13u
* keepers, minimum size, they set the DC level only
XMks0p    series0p trim0     armp      armp     sg13_lv_pmos w=0.5u l=0.13u
XMks1p    series1p trim1     armp      armp     sg13_lv_pmos w=0.5u l=0.13u

* Cp trim
XCp0p     xp       shunt0p   cap_cmim w=23.04u l=23.04u
XCp1p     xp       shunt1p   cap_cmim w=32.61u l=32.61u
XMp0p     shunt0p  trim0     vss       vss      sg13_lv_nmos w=1u   l=0.13u
XMp1p     shunt1p  trim1     vss       vss      sg13_lv_nmos w=2u   l=0.13u
XMkp0p    shunt0p  trim0     xp        xp       sg13_lv_pmos w=0.5u l=0.13u
XMkp1p    shunt1p  trim1     xp        xp       sg13_lv_pmos w=0.5u l=0.13u

* wire 20 fF a net, Metal5 bottom plates at about 8 aF/um2
Cwarmp    armp     vss       20f
Cwxp      xp       vss       50f
Cwseries0p series0p vss      4f
Cwseries1p series1p vss      9f
Cwshunt0p shunt0p  vss       4f
Cwshunt1p shunt1p  vss       9f
Cwoutp    outp     vss       20f

* ------------------------------------------------------------------------------
* Negative side
* ------------------------------------------------------------------------------
* 50.0 kohm at 27 C, 20 legs of 0.5 um rsil
XRseriesn drvn     armn      vss       rsil     w=0.5u   l=184.95u b=19 trise={tbridge - tchip}
XRoutn    xn       outn      vss       rsil     w=0.5u   l=184.95u b=19 trise={tbridge - tchip}

* fixed 5.6 pF, bottom plate of Cs on X, of Cp on vss
XCsn      armn     xn        cap_cmim w=61.05u l=61.05u
XCpn      xn       vss       cap_cmim w=61.05u l=61.05u

* Cs trim
XCs0n     armn     series0n  cap_cmim w=23.04u l=23.04u
XCs1n     armn     series1n  cap_cmim w=32.61u l=32.61u
* on resistance times C equal for both bits
XMs0n     series0n trim0     xn        vss      sg13_lv_nmos w=2u   l=0.13u
XMs1n     series1n trim1     xn        vss      sg13_lv_nmos w=4u   l=0.13u
* keepers, minimum size, they set the DC level only
XMks0n    series0n trim0     armn      armn     sg13_lv_pmos w=0.5u l=0.13u
XMks1n    series1n trim1     armn      armn     sg13_lv_pmos w=0.5u l=0.13u

* Cp trim
XCp0n     xn       shunt0n   cap_cmim w=23.04u l=23.04u
XCp1n     xn       shunt1n   cap_cmim w=32.61u l=32.61u
XMp0n     shunt0n  trim0     vss       vss      sg13_lv_nmos w=1u   l=0.13u
XMp1n     shunt1n  trim1     vss       vss      sg13_lv_nmos w=2u   l=0.13u
XMkp0n    shunt0n  trim0     xn        xn       sg13_lv_pmos w=0.5u l=0.13u
XMkp1n    shunt1n  trim1     xn        xn       sg13_lv_pmos w=0.5u l=0.13u

* wire 20 fF a net, Metal5 bottom plates at about 8 aF/um2
Cwarmn    armn     vss       20f
Cwxn      xn       vss       50f
Cwseries0n series0n vss      4f
Cwseries1n series1n vss      9f
Cwshunt0n shunt0n  vss       4f
Cwshunt1n shunt1n  vss       9f
Cwoutn    outn     vss       20f

.ends bridge
