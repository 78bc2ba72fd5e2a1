* ==============================================================================
* papwin.sp  --  top level of the converter
* ==============================================================================

.subckt papwin en drvp drvn dem trig rst trim0 trim1 bit vdd vss

* ------------------------------------------------------------------------------
* Logic boundary
* ------------------------------------------------------------------------------
xbuf_en     en_b     en     vdd vss sg13g2_buf_1
xbuf_drvp   drvp_b   drvp   vdd vss sg13g2_buf_2
xbuf_drvn   drvn_b   drvn   vdd vss sg13g2_buf_2
xbuf_dem    dem_b    dem    vdd vss sg13g2_buf_2
xbuf_trig   trig_b   trig   vdd vss sg13g2_buf_2
xbuf_rst    rst_b    rst    vdd vss sg13g2_buf_2
xbuf_trim0  trim0_b  trim0  vdd vss sg13g2_buf_1
xbuf_trim1  trim1_b  trim1  vdd vss sg13g2_buf_1

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* ib3 is kept for a later voltage-readout bridge; tied low it carries no current.
xbias       en_b ib1 ib2 vss vcmi vdd vss                      bias

* ------------------------------------------------------------------------------
* Bridge and drive
* ------------------------------------------------------------------------------
xdriver     drvp_b drvn_b bridge_p bridge_n vdd vss            driver
xbridge     bridge_p bridge_n in_p in_n trim0_b trim1_b vss    bridge

* ------------------------------------------------------------------------------
* Modulator
* ------------------------------------------------------------------------------
xchopclk    dem_b ck ckb vdd vss                               chopclk
xint1       in_p in_n o1_p o1_n o1_p o1_n ck ckb rst_b ib1 vcmi vdd vss integrator1
xint2       o1_p o1_n o2_p o2_n rst_b en_b ib2 vdd vss         integrator2
xcomp       o2_n o2_p trig_b bit bit_n vdd vss                 comparator

.ends papwin
