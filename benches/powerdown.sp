* ==============================================================================
* powerdown.sp  --  whole converter held in power-down
* ==============================================================================
* Included after the models, the cells, the top level, the standard cells and
* the parameters vdd, tbridge, trim0 and trim1 (0 or 1). Its operating point is
* the power-down after an off time long enough for every node to settle, and
* every node of it is a node of converter.sp, so a transient of that testbench
* can start from it. The co-simulated logic gives no outputs at an operating
* point, so its outputs are held here at their levels while en is low.

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vsup    vdd        0          dc {vdd}

* ------------------------------------------------------------------------------
* en and the logic outputs as held while en is low
* ------------------------------------------------------------------------------
* rst is high, every other output low, each through its wiring
ven     en_src     0          0
ren     en_src     en         1k
cen     en         0          10f
vbias   l_bias     0          0
vrst    l_rst      0          {vdd}
vtrig   l_trig     0          0
vdem    l_dem      0          0
vdrvn   l_drvn     0          0
vdrvp   l_drvp     0          0
rbias   l_bias     p_bias     200
rrst    l_rst      p_rst      200
rtrig   l_trig     p_trig     200
rdem    l_dem      p_dem      200
rdrvn   l_drvn     p_drvn     200
rdrvp   l_drvp     p_drvp     200

* ------------------------------------------------------------------------------
* Trim code
* ------------------------------------------------------------------------------
vtrim0  trim0_src  0          dc {trim0 * vdd}
vtrim1  trim1_src  0          dc {trim1 * vdd}
rtrim0  trim0_src  p_trim0    1k
rtrim1  trim1_src  p_trim1    1k

* ------------------------------------------------------------------------------
* Converter
* ------------------------------------------------------------------------------
xdut    p_bias p_drvp p_drvn p_dem p_trig p_rst p_trim0 p_trim1 bit vdd 0 papwin
cbit    bit        0          10f
