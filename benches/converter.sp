* ==============================================================================
* converter.sp  --  whole-converter testbench
* ==============================================================================
* Included after the models, the cells, the top level, the standard cells, the
* d_cosim model "control" and the parameters vdd, tbridge, trim0 and trim1
* (0 or 1), vstart (supply at time zero), ramp (end of the supply ramp),
* enable, disable and reenable (times of the en edges) and tclk. Every run
* takes uic. A run from the supply ramp has vstart=0, and a run from the
* settled power-down has vstart=vdd and the node voltages of powerdown.sp's
* operating point as .ic lines.

* ------------------------------------------------------------------------------
* Supply, measured
* ------------------------------------------------------------------------------
vsup    vdd        0          pwl(0 {vstart} {ramp} {vdd})

* ------------------------------------------------------------------------------
* Clock and enable through their source impedance
* ------------------------------------------------------------------------------
vclk    clk_src    0          pulse(0 {vdd} {tclk / 2} 1n 1n {tclk / 2 - 1n} {tclk})
rclk    clk_src    clk        50
cclk    clk        0          10f
ven     en_src     0          pwl(0 0 {enable} 0 {enable + 1n} {vdd} {disable} {vdd} {disable + 1n} 0
+                             {reenable} 0 {reenable + 1n} {vdd})
ren     en_src     en         1k
cen     en         0          10f

* ------------------------------------------------------------------------------
* Control logic, co-simulated
* ------------------------------------------------------------------------------
aadc    [bit en clk] [d_bit d_en d_clk] adc_logic
alogic  [d_bit d_en d_clk] [d_bias d_rst d_trig d_dem d_drvn d_drvp] control
adac    [d_bias d_rst d_trig d_dem d_drvn d_drvp] [l_bias l_rst l_trig l_dem l_drvn l_drvp] dac_logic
.model adc_logic adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd} rise_delay=10p fall_delay=10p)
.model dac_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise=200p t_fall=200p)

* logic outputs through their wiring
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
