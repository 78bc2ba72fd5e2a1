* drive, trigger and comparator delays
* ==============================================================================
* edges.sp  --  drive, trigger and comparator delays
* ==============================================================================
.include "@header@"
.include "@netlist@"
.include "@top@"
.include "@stdcells@"
.option method=gear reltol=1e-4

.param tbridge=@tbridge@
vsup     vdd      0        @vdd@

* logic outputs of the co-simulation, 200 ps edges through 200 ohm
* drive at 0 and 180 degrees, the trigger at 135 degrees
vdrvp    l_drvp   0        pulse(0 @vdd@ 0.5u 200p 200p 999.8n 2u)
rdrvp    l_drvp   p_drvp   200
vdrvn    l_drvn   0        pulse(0 @vdd@ 1.5u 200p 200p 999.8n 2u)
rdrvn    l_drvn   p_drvn   200
vtrig    l_trig   0        pulse(0 @vdd@ 1.25u 200p 200p 999.8n 2u)
rtrig    l_trig   p_trig   200

* bridge path as in the top level, outputs held at vcmi, trim code 1
xbuf_drvp drvp_b  p_drvp   vdd      0        sg13g2_buf_2
xbuf_drvn drvn_b  p_drvn   vdd      0        sg13g2_buf_2
xdriver  drvp_b   drvn_b   bridge_p bridge_n vdd      0        driver
vtrim0   trim0    0        @vdd@
vtrim1   trim1    0        0
xbridge  bridge_p bridge_n in_p     in_n     trim0    trim1    0        bridge
vinp     in_p     0        @vcmi@
vinn     in_n     0        @vcmi@

* comparator, input of alternating sign through the gm-C output impedance
xbuf_trig trig_b  p_trig   vdd      0        sg13g2_buf_2
vsp      srcp     0        pwl(0 @high@ 2.9u @high@ 2.901u @low@ 4.9u @low@ 4.901u @high@)
vsn      srcn     0        pwl(0 @low@ 2.9u @low@ 2.901u @high@ 4.9u @high@ 4.901u @low@)
rsp      srcp     cinp     50k
rsn      srcn     cinn     50k
csp      cinp     0        1p
csn      cinn     0        1p
xcomp    cinp     cinn     trig_b   q        qb       vdd      0        comparator
cq       q        0        10f
cqb      qb       0        10f

.control
save v(p_drvp) v(p_drvn) v(bridge_p) v(bridge_n) v(p_trig) v(trig_b) v(q) v(qb)
tran 10p 7u 0 1n
wrdata edges.txt v(p_drvp) v(p_drvn) v(bridge_p) v(bridge_n) v(p_trig) v(trig_b) v(q) v(qb)
.endc
.end
