* ==============================================================================
* comparator.sp  --  StrongARM latch with NAND set-reset latch
* ==============================================================================

.subckt comparator inp inn clk q qb vdd vss

* ------------------------------------------------------------------------------
* StrongARM
* ------------------------------------------------------------------------------
XMt    tail  clk   vss   vss   sg13_lv_nmos w=1u    l=0.13u ng=1  $ clocked tail
XM1    ap    inp   tail  vss   sg13_lv_nmos w=1u    l=0.13u ng=1  $ small gate charge, little kickback
XM2    an    inn   tail  vss   sg13_lv_nmos w=1u    l=0.13u ng=1
XM3    xa    xb    ap    vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1  $ latch, regenerates in under 3 ns
XM4    xb    xa    an    vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XM5    xa    xb    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XM6    xb    xa    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1

* Precharge
XMp1   xa    clk   vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1  $ 1 us to precharge, minimum size
XMp2   xb    clk   vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMp3   ap    clk   vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMp4   an    clk   vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Buffers
* ------------------------------------------------------------------------------
* Each latch node sees one inverter in the same state on both sides, because a
* NAND input loads its node by an amount that depends on the stored bit.
XMu1   ya    xa    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1  $ light load on the latch nodes
XMu2   ya    xa    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMu3   sa    ya    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMu4   sa    ya    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMv1   yb    xb    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMv2   yb    xb    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMv3   sb    yb    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMv4   sb    yb    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1

* ------------------------------------------------------------------------------
* Set-reset latch
* ------------------------------------------------------------------------------
XMa1   q     sa    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1  $ drives a logic input and 10 fF
XMa2   q     qb    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMa3   q     sa    na    vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMa4   na    qb    vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMb1   qb    sb    vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMb2   qb    q     vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u ng=1
XMb3   qb    sb    nb    vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMb4   nb    q     vss   vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1

Cwa    xa    vss   2f                                             $ wiring
Cwb    xb    vss   2f

.ends comparator
