* ==============================================================================
* ideal_bridge.sp  --  ideal R-C arms with the bridge's ports
* ==============================================================================
.subckt bridge drvp drvn outp outn trim0 trim1 vss
rseriesp drvp  armp  50k
csp      armp  xp    6.4p
cpp      xp    vss   6.4p
routp    xp    outp  50k
rseriesn drvn  armn  50k
csn      armn  xn    6.4p
cpn      xn    vss   6.4p
routn    xn    outn  50k
.ends bridge
