* integrator1 and bridge as an extractor writes them, devices renumbered
.subckt integrator1 inp inn outp outn fbp fbn ck ckb rst ib vcmi vdd vss
X0 o1p inp ts vdd sg13_lv_pmos w=3.75u l=0.93u
X1 ts ib vdd vdd sg13_lv_pmos w=3u l=1u
X2 vss gp outp outp sg13_lv_pmos w=10u l=0.5u
X3 pa fbp cap_cmim l=74.5u w=74.5u
X4 cmtp fbp vss rppd l=10u w=0.5u
X5 ccp vss cap_cmim l=50u w=50u
X6 sp cmtp vss vss sg13_lv_nmos w=2u l=8u
X7 gp ccp vss rppd l=19u w=1u
C0 gp vss 1.5f
.ends integrator1
.subckt bridge drvp drvn outp outn trim0 trim1 vss
X10 drvp armp vss rsil w=0.5u l=184.95u b=19
X11 xp outp vss rsil w=0.5u l=184.95u b=19
X12 drvn armn vss rsil w=0.5u l=184.95u b=19
X13 xn outn vss rsil w=0.5u l=184.95u b=19
X14 armp xp cap_cmim w=61.05u l=61.05u
.ends bridge
