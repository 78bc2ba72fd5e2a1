* ==============================================================================
* integrator2.sp  --  two-stage gm-C second integrator with Rff
* ==============================================================================

.subckt integrator2 inp inn outp outn rst en ib vdd vss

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
* XCr1 and XCr2 split vref in the same 2:1 ratio. They set vref at power-up,
* where the diodes carry too little current to recover from the charge that
* the CMFB pair gates couple into vref at start-up and at the reset release.
XMr1   vref  vref  vdd   vdd   sg13_lv_pmos w=0.3u  l=3u   ng=1   $ equal diodes in own wells, tens of nA
XMr2   r2    r2    vref  vref  sg13_lv_pmos w=0.3u  l=3u   ng=1
XMr3   vss   vss   r2    r2    sg13_lv_pmos w=0.3u  l=3u   ng=1
XCr1   vref  vdd   cap_cmim    w=28.2u  l=28.2u                   $ 1.2 pF, holds vref through the CMFB kicks
XCr2   vref  vss   cap_cmim    w=19.9u  l=19.9u                   $ 0.6 pF, 1/3 of the divider

* ------------------------------------------------------------------------------
* Gm stage
* ------------------------------------------------------------------------------
* The outputs swing about 0.1 V a side around 2/3 of vdd, which leaves no room
* for a cascode above or below them at 1.08 V and -40 C. The DC gain therefore
* comes from a second stage, and the gm stage drives its Miller node xp/xn.
XMtp   sp    nb    vss   vss   sg13_lv_nmos w=10u   l=4u   ng=4   $ 1 uA tail, weak inversion
XMtn   sn    nb    vss   vss   sg13_lv_nmos w=10u   l=4u   ng=4
XM1    xn    inp   sp    vss   sg13_lv_nmos w=0.6u  l=4u   ng=1   $ moderate inversion, drain may swing 0.25 V below gate
XM2    xp    inn   sn    vss   sg13_lv_nmos w=0.6u  l=4u   ng=1
XRdeg  sp    sn    vss   rppd  w=0.5u l=480u b=0                  $ 250 kohm, Gm about 2 uS
XMfp   xp    ib    vdd   vdd   sg13_lv_pmos w=12u   l=2u   ng=3   $ 0.75 uA fixed share, mirrored from ib
XMfn   xn    ib    vdd   vdd   sg13_lv_pmos w=12u   l=2u   ng=3
XMcp   xp    cmfb  vdd   vdd   sg13_lv_pmos w=4u    l=2u   ng=1   $ 0.25 uA share under CMFB, wide so cmfb sits high
XMcn   xn    cmfb  vdd   vdd   sg13_lv_pmos w=4u    l=2u   ng=1
Cwxp   xp    vss   10f                                            $ Miller node wiring
Cwxn   xn    vss   10f

* ------------------------------------------------------------------------------
* Output stage
* ------------------------------------------------------------------------------
XM5p   outp  xn    vdd   vdd   sg13_lv_pmos w=8u    l=1u   ng=4   $ weak inversion, gm sets the lag of the proportional path
XM5n   outn  xp    vdd   vdd   sg13_lv_pmos w=8u    l=1u   ng=4
XM6p   outp  nb    s6p   vss   sg13_lv_nmos w=17.5u l=4u   ng=7   $ 2.2 uA sink, tail fingers
XM6n   outn  nb    s6n   vss   sg13_lv_nmos w=17.5u l=4u   ng=7

* ------------------------------------------------------------------------------
* Rff and C2
* ------------------------------------------------------------------------------
* C2 is a Miller capacitor on each side, from the Rff end back to the gm-stage
* output. Each side needs twice the former floating 8.1 pF for the same Gm/C2.
XRffp  outp  ap    vss   rppd  w=0.5u l=960u b=0                  $ Rff = 493 kohm a side
XRffn  outn  an    vss   rppd  w=0.5u l=960u b=0
XC2pa  xn    ap    cap_cmim    w=60u    l=60u                     $ C2 = 16.2 pF a side, top plate on the Miller node
XC2pb  xn    ap    cap_cmim    w=60u    l=60u                     $ three units, the kit's cell stops at 8 pF
XC2pc  xn    ap    cap_cmim    w=60u    l=60u
XC2na  xp    an    cap_cmim    w=60u    l=60u
XC2nb  xp    an    cap_cmim    w=60u    l=60u
XC2nc  xp    an    cap_cmim    w=60u    l=60u
Cwa    ap    vss   1.08p                                          $ C2 bottom plates, 0.1 fF/um2
Cwb    an    vss   1.08p
Cwp    outp  vss   10f                                            $ output wiring
Cwn    outn  vss   10f

* The comparator kicks both outputs at each trigger edge. XCop and XCon absorb
* that charge, and XCcp and XCcn win back the phase margin of the output stage
* that the extra load costs.
XCop   outp  vss   cap_cmim    w=10u    l=10u                     $ 150 fF
XCon   outn  vss   cap_cmim    w=10u    l=10u
XCcp   xn    outp  cap_cmim    w=4u     l=4u                      $ 24 fF
XCcn   xp    outn  cap_cmim    w=4u     l=4u

* ------------------------------------------------------------------------------
* Common-mode feedback
* ------------------------------------------------------------------------------
* The loop runs through both stages, so the sense inputs are swapped against a
* one-stage CMFB. 5.4 pF on cmfb puts its crossover well below the output stage.
XMka   km    vref  kp    vss   sg13_lv_nmos w=0.5u  l=8u   ng=1   $ weak inversion, loop gain covers full swing
XMkb   cmfb  outp  kp    vss   sg13_lv_nmos w=0.5u  l=8u   ng=1
XMkc   km    vref  kn    vss   sg13_lv_nmos w=0.5u  l=8u   ng=1
XMkd   cmfb  outn  kn    vss   sg13_lv_nmos w=0.5u  l=8u   ng=1
XMkt1  kp    nb    vss   vss   sg13_lv_nmos w=2.5u  l=4u   ng=1   $ 0.25 uA a pair
XMkt2  kn    nb    vss   vss   sg13_lv_nmos w=2.5u  l=4u   ng=1

* Wake-up boost
* XCk starts at vdd and must slew about 0.4 V down. XMkt3 and XMkt4 add
* 1 uA to each pair while rst is high, which keeps the loop closed and lets
* cmfb settle before the reset is released. Their gate is switched rather
* than their source, so they stay saturated (and off) after the release.
XMkt3  kp    nbr   vss   vss   sg13_lv_nmos w=10u   l=4u   ng=4   $ 1 uA a pair while rst is high
XMkt4  kn    nbr   vss   vss   sg13_lv_nmos w=10u   l=4u   ng=4
XMkg1  nb    rst   nbr   vss   sg13_lv_nmos w=1u    l=0.13u ng=1  $ passes nb during reset
XMkg2  nbr   rstb  vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1  $ holds the boost off afterwards
XMkm   km    km    vdd   vdd   sg13_lv_pmos w=1u    l=1u   ng=1   $ short, keeps the mirror pole high
XMkn   cmfb  km    vdd   vdd   sg13_lv_pmos w=1u    l=1u   ng=1
XCk    cmfb  vdd   cap_cmim    w=60u    l=60u                     $ 5.4 pF dominant pole for ib2 up to 2.8 uA at ff, bottom plate on vdd
Cwk    cmfb  vss   10f                                            $ wiring

* ------------------------------------------------------------------------------
* Reset
* ------------------------------------------------------------------------------
XMi1   rstb  rst   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMi2   rstb  rst   vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMs1   outp  rst   outn  vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ transmission gates, outputs near 0.8 V
XMs2   outp  rstb  outn  vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMs3   ap    rst   an    vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMs4   ap    rstb  an    vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMs5   xp    rst   xn    vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ Miller nodes at 0.6 to 0.95 V
XMs6   xp    rstb  xn    vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Power-down
* ------------------------------------------------------------------------------
* The bias block holds ib at vdd while en is low, but leakage alone would leave
* these PMOS gates 0.1 to 0.25 V below vdd at ff_hot, where the output stage
* then draws 0.18 uA. Long devices keep their own leakage off the Miller nodes
* in operation.
XMoffk km    en    vdd   vdd   sg13_lv_pmos w=0.3u  l=1u   ng=1   $ CMFB mirror
XMoffc cmfb  en    vdd   vdd   sg13_lv_pmos w=0.3u  l=1u   ng=1   $ CMFB output, XCk back at vdd as after power-up
XMoffp xp    en    vdd   vdd   sg13_lv_pmos w=0.3u  l=1u   ng=1   $ output stage gates
XMoffn xn    en    vdd   vdd   sg13_lv_pmos w=0.3u  l=1u   ng=1

* The outputs are held at vdd with the Miller nodes, so C2 keeps close to its
* operating charge through any off time. Outputs left to leak to vss charge
* C2 to vdd, and the gm stage's net 0.25 uA a side then needs tens of us to
* slew it back after enable. The sink switches stack the off sinks, which would
* each leak 0.1 uA at ff_hot with vdd across them.
XMoffop outp en   vdd   vdd   sg13_lv_pmos w=0.3u  l=1u   ng=1   $ outputs, and C2 through Rff
XMoffon outn en   vdd   vdd   sg13_lv_pmos w=0.3u  l=1u   ng=1
XMoffsp s6p  en   vss   vss   sg13_lv_nmos w=4u    l=0.13u ng=1  $ drops 0.3 mV, 1% of the sink current
XMoffsn s6n  en   vss   vss   sg13_lv_nmos w=4u    l=0.13u ng=1

.ends integrator2
