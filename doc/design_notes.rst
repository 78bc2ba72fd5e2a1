=====================
papwin design notes
=====================

1 Design failures
=================

Each failure met while the blocks were designed is kept here with its cause
and its fix. Figures come from schematic runs at the corner named.

1.1 Merged-chopper switch leakage
---------------------------------

Gate tunnelling of 2/0.13 um chopper switches put 155 pA into the input
island of integrator1. The switches were cut to 0.5/0.13 um.

1.2 Phase margin against the island load
----------------------------------------

With 16 pF on the input island the follower pole into C1 left 47 degrees of
phase margin. A 5 kohm rppd resistor in series with the compensation
capacitor adds a zero, and the margin is now above 95 degrees at the five
corners.

1.3 CMFB triode gates on the loop port
--------------------------------------

The triode CMFB devices of integrator1 first took their gates straight from
fbp and fbn. At the top level those are the nets o1_p and o1_n, which also
drive the input pair of integrator2, so leaving the triode devices out of the
saturation margin by gate net would have dropped integrator2's pair too. The
triode gates now sit on their own nets (cmtp, cmtn, cmtr) behind short rppd
links.

1.4 Opamp noise
---------------

A 24 um input pair gave 23 nV/rtHz. The pair was widened to 40 um (20 um2 of
gate each) for 19.9 nV/rtHz at the typical corner, an estimate from .noise
with the loop opened.

1.5 CMFB reference of integrator1
---------------------------------

Replica and main devices with different finger shapes and a small triode
voltage left a 100 mV common-mode error. Equal finger shapes and longer
triode devices, with about 90 mV across them, removed it.

1.6 Common-mode feedback of integrator2
---------------------------------------

A diode-loaded feedback stage that set a fixed share of the load current left
a common-mode error of 60 to 80 mV, from the drain-voltage sensitivity of the
NMOS mirror. A trim of the fixed share left -31 to +25 mV that moved with
corner and input common mode, and the weak-inversion sensing pairs lost gain
at full swing. An error amplifier with a mirror load now controls the whole
load current, Miller-compensated, and the error is under 0.3 mV.

1.7 Mirror ratios of integrator2
--------------------------------

Devices of 0.5 um and 2 um finger width mirrored several percent off their
ratio. All mirrors now use equal fingers and ng.

1.8 Headroom of the integrator2 CMFB tail
-----------------------------------------

Moving the NMOS bias devices to moderate inversion left the feedback tail
under 50 mV of margin at ss_cold. They went back to weak inversion, and the
sensing pairs are 0.5/8 um.

1.9 Comparator hysteresis
-------------------------

A NAND input loads its StrongARM node differently for each stored bit, which
gave more than 2 mV of hysteresis and wrong decisions at ±2 mV. Inverters now
buffer the latch nodes.
