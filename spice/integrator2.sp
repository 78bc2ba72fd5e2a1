* ==============================================================================
* integrator2.sp  --  gm-C second integrator with Rff
* ==============================================================================

.subckt integrator2 inp inn outp outn rst ib vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMib   ib    ib    vdd   vdd   sg13_lv_pmos w=32u   l=2u   ng=8   $ 2 uA from the bias block, weak inversion
XMpb   nb    ib    vdd   vdd   sg13_lv_pmos w=8u    l=2u   ng=2   $ 0.5 uA into the NMOS diode
XMnb   nb    nb    vss   vss   sg13_lv_nmos w=5u    l=4u   ng=2   $ weak inversion, low vdsat for the tails

* ------------------------------------------------------------------------------
* Common-mode reference
* ------------------------------------------------------------------------------
* The output common mode is 2/3 of vdd (0.80 V at 1.2 V, 0.72 V at 1.08 V),
* taken from three equal diodes, so the block needs no reference voltage.
XMr1   vref  vref  vdd   vdd   sg13_lv_pmos w=0.3u  l=10u  ng=1   $ equal diodes in own wells, tens of nA
XMr2   r2    r2    vref  vref  sg13_lv_pmos w=0.3u  l=10u  ng=1
XMr3   vss   vss   r2    r2    sg13_lv_pmos w=0.3u  l=10u  ng=1

* ------------------------------------------------------------------------------
* Gm stage
* ------------------------------------------------------------------------------
XMtp   sp    nb    vss   vss   sg13_lv_nmos w=10u   l=4u   ng=4   $ 1 uA tail, weak inversion
XMtn   sn    nb    vss   vss   sg13_lv_nmos w=10u   l=4u   ng=4
XM1    outn  inp   sp    vss   sg13_lv_nmos w=0.6u  l=4u   ng=1   $ moderate inversion, drain may swing 0.25 V below gate
XM2    outp  inn   sn    vss   sg13_lv_nmos w=0.6u  l=4u   ng=1
XRdeg  sp    sn    vss   rppd  w=0.5u l=480u b=0                  $ 250 kohm, Gm about 2 uS
XMcp   outp  cmfb  vdd   vdd   sg13_lv_pmos w=8u    l=2u   ng=4   $ 1 uA load, long for output resistance
XMcn   outn  cmfb  vdd   vdd   sg13_lv_pmos w=8u    l=2u   ng=4

* ------------------------------------------------------------------------------
* Rff and C2
* ------------------------------------------------------------------------------
* Rff and C2 sit across the outputs rather than to vss, which needs a quarter of
* the capacitance for the same differential time constant.
XRffp  outp  ap    vss   rppd  w=0.5u l=960u b=0                  $ Rff = 2 x 493 kohm
XRffn  outn  an    vss   rppd  w=0.5u l=960u b=0
XC2a   ap    an    cap_cmim    w=52u  l=52u                       $ C2 = 8.1 pF, halves antiparallel
XC2b   an    ap    cap_cmim    w=52u  l=52u
Cwa    ap    vss   270f                                           $ C2 bottom plate, 0.1 fF/um2
Cwb    an    vss   270f
Cwp    outp  vss   10f                                            $ output wiring
Cwn    outn  vss   10f

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
XMka   km    outp  kp    vss   sg13_lv_nmos w=0.5u  l=8u   ng=1   $ weak inversion, loop gain covers full swing
XMkb   cmfb  vref  kp    vss   sg13_lv_nmos w=0.5u  l=8u   ng=1
XMkc   km    outn  kn    vss   sg13_lv_nmos w=0.5u  l=8u   ng=1
XMkd   cmfb  vref  kn    vss   sg13_lv_nmos w=0.5u  l=8u   ng=1
XMkt1  kp    nb    vss   vss   sg13_lv_nmos w=2.5u  l=4u   ng=1   $ 0.25 uA a pair
XMkt2  kn    nb    vss   vss   sg13_lv_nmos w=2.5u  l=4u   ng=1
XMkm   km    km    vdd   vdd   sg13_lv_pmos w=1u    l=1u   ng=1   $ short, keeps the mirror pole high
XMkn   cmfb  km    vdd   vdd   sg13_lv_pmos w=1u    l=1u   ng=1
XCkp   outp  cmfb  cap_cmim    w=7u   l=7u                        $ Miller compensation, 73 fF
XCkn   outn  cmfb  cap_cmim    w=7u   l=7u
Cwk    cmfb  vss   10f                                            $ bottom plates of XCkp and XCkn

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
XMi1   rstb  rst   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMi2   rstb  rst   vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMs1   outp  rst   outn  vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ transmission gates, outputs near 0.8 V
XMs2   outp  rstb  outn  vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMs3   ap    rst   an    vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMs4   ap    rstb  an    vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1

.ends integrator2
