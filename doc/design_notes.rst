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

1.10 Bias current against drain voltage
---------------------------------------

The current of sg13_lv_nmos changes about 20% between 0.3 V and 0.75 V of
drain voltage at L = 2 um (12% at L = 8 um). The first core ran at 1.55 uA
with a 46.7 kohm resistor, and the ib1 copy came out 16% high. The rsil
resistor was raised to 70 kohm and the output sinks were narrowed by 16%.

1.11 vcmi follower offset
-------------------------

The level-shift device ran at another current density than the follower, and
its current flowed into the divider tap, which left vcmi 15 to 17 mV off. The
densities were matched, a device returns that current to vss, and the divider
ratio was adjusted.

1.12 Narrow-width effect in the bias mirrors
--------------------------------------------

A single 7 um device gave 7.1 uA where 5.4 uA was meant, against a 2 um unit.
The mirrors use unit devices with m.

1.13 vcmi ripple and impedance
------------------------------

The first vcmi follower could sink only about 2.3 uA, which gave 54 mV of
ripple with a ±3 uA square current, and its impedance peaked at 5.8 kohm near
10 MHz. The sink was raised to 4.7 uA, and 2 kohm in series with the
decoupling capacitor brings the peak to about 2.5 kohm.

1.14 Floating trim plates
-------------------------

The bridge has no vdd pin, so it cannot make inverted trim bits. An off Cs
trim plate reached 1.48 V at ff_hot and an off Cp plate -0.23 V. PMOS keepers
gated by the same bit now short each off capacitor, and every plate stays
between -0.057 V and 1.28 V.

1.15 Chopper clock gap
----------------------

The first non-overlap circuit left a 3.25 ns gap at ss_cold. A NAND pair with
one delay inverter and a retuned RC in the feedback path gives 1.2 to 2.7 ns
over the five corners, and the falling edges follow dem within two gate
delays.

1.16 Comparator sense
---------------------

In the first whole-converter run the bit stuck at 0 after the release and the
outputs of both integrators ran apart, because the loop's feedback was
positive. The comparator's inputs were swapped in the top level, so bit = 1
when o2_n is above o2_p, and the loop now settles on the balance mean.

1.17 vcmi during wake-up
------------------------

In the whole-converter run at tt, vcmi rose from 0.25 V to 0.56 V within
1 us of enable and was still at 0.42 V at the release. As the follower
outputs of integrator1 rise from zero at wake-up, C1 pushes about 160 pC
through the reset switches into vcmi, whose buffer could sink only its 4.7 uA
bias current. The input island was then released 0.17 V high, and integrator1
ran with its input common mode near 0.33 V, so the wake-up bench found no
settled common mode.

The vcmi buffer is now a flipped voltage follower whose NMOS shunt device can
sink about 0.3 mA, with a small comparator and a 1:20 PMOS mirror that source
up to about 20 uA when vcmi is pulled low. In the whole converter vcmi is back
within 10 mV of its target about 3 us after enable, and the wake-up bench
settles within 4.5 to 8.6 us at four corners and 15.1 us at ff_cold.

1.18 vcmi runaway with a sink-only buffer
-----------------------------------------

The first buffer that could sink large currents could not source, and in the
whole converter at tt vcmi fell to 0.04 V at 6 us. After the outputs of
integrator1 overshoot they fall and pull charge back out through C1. A low
vcmi also lowers the CMFB reference of integrator1, which pulls the outputs
lower still. The source assist described above ends the runaway.

1.19 Ringing of the vcmi source assist
--------------------------------------

A 1:40 mirror of 1/0.5 um devices left 0 to 10 degrees of phase margin with
10 pF on vcmi while sourcing. A 1:20 mirror at L = 0.2 um and a smaller pair
give 42 to 86 degrees with 10 pF to 250 pF on vcmi.

1.20 Power-down operating point
-------------------------------

With the source assist, the power-down operating point of the bias failed,
because two nodes were held only by leakage. Clamps on enb now hold them.

1.21 Bridge leakage into the input island
-----------------------------------------

At ff_hot an off Cp trim switch leaked about 1.3 nA from X to vss through its
PMOS keeper, and at ff_cold the gate current of the on switches put up to
260 pA into X. X reaches the input island through 50 kohm, so the island
drifted 101 mV in 5 ms at ff_hot. Longer channels do not help on this kit:
the off current per um of sg13_lv_nmos is lowest at L = 0.13 um (0.26 nA/um
against 2.7 nA/um at L = 1 um, tt, 85 C). Each Cp switch is now a stack of
three devices with floating middle nodes, and the Cs switches were narrowed.
Parking a stack's middle node from the arm node was tried first; it passed the
DC drift bench but leaked 270 pA averaged over the drive cycle, because the
arm swings to 1.25 V while X dips to zero. ``drift_mv`` is now at most 6.0 mV
at the five corners.

1.22 Operating point of the powered-down converter
--------------------------------------------------

With every block powered down, the operating point of the whole converter
failed at ss_cold and ff_cold and fell back to ngspice's transient operating
point, and at ff_cold the co-simulated logic then stopped the run with too
many analog and event-driven alternations. The converter benches now ramp the
supply from zero in 1 us with every node at zero (``uic``) and enable the
converter 1 us later, and they refuse any run whose log shows a transient
operating point.

1.23 Wake-up targets
--------------------

The wake-up targets first came from an operating point of the whole top level
with enable high and both integrators in reset. It did not converge at
ss_cold, and the transient fallback left a target input common mode of
0.42 V. The targets now come from an operating point of the blocks that set
the common modes (bias, integrator1 and integrator2, wired as in the top
level), which converges at every corner. The bridge carries no DC current
into the input island, so it is left out.

1.24 Hold resistors of the AC benches
------------------------------------

While the bridge still leaked about 1.3 nA at ff_hot, 100 Mohm from each
input of integrator1 to vcmi lifted the island 78 mV in ``zin`` and ``loop``,
and the operating-point guard refused the run, so 1 Mohm was used for a time.
With the bridge fixed, the benches hold the island with 100 Mohm again, and
the guards pass at tt, ff_cold and ff_hot.

1.25 Wake-up bench at the fast cold corner
------------------------------------------

The wake-up bench first ran every corner at trim code 1. At ff_cold with the
bridge at -40 C the modulator then overloaded, integrator2 ran to its rail and
its output common mode never came back within 20 mV. The bench now sets the
trim code from the bridge phase as ``convert`` does.

1.26 gm-stage outputs floating in the chopper gap
-------------------------------------------------

While ck and ckb are both low, for 1 to 3 ns at each dem edge, the output
chopper leaves the gm-stage outputs of integrator1 with only their 20 fF of
wiring. The gm stage then ran them apart by up to 0.15 V within the gap, and
the NMOS cascodes kept only 15 mV of vds - vdsat at tt and 34 mV at ss_cold
over the conversion. 1 pF of MIM on each gm-stage output holds them through
the gap. The least margin of the cascodes in a 30 us run at tt went from
52 mV to 110 mV, and the phase margin of the signal loop stays above 91
degrees at the five corners.

1.27 Replica diode of the vcmi source assist
--------------------------------------------

At tt the replica diode XMrshunt, 10/0.5 um in deep weak inversion, kept only
37.8 mV of vds - vdsat by the kit model's vdsat (the row sets 50 mV at
ss_cold, where it kept more than 130 mV). A longer channel, 10/1 um, gave
29.3 mV at tt. Half the width, 5/0.5 um, gives 74 mV in the conversion at
tt, 201 mV at ss_cold (operating point), and moves fref 40 mV closer to the
resting fdrain, which raises the resting current of XMpush from 0.13 uA to
0.38 uA. Wake-up and start-up were run again at the five corners.

1.28 Ringing of the vcmi shunt loop
-----------------------------------

The ``vcmi`` bench steps the load of vcmi both ways, 1 uA at rest with 1 pF
on vcmi and 10 uA with the input island in reset (100 pF), and turns the
ringing after each step into the phase margin of the equivalent two-pole
loop. Its first run found 50 degrees at ff_cold at rest, where the rows ask
55. The level shifter XMlevel ran at 0.5 uA, and its output pole at sgate,
which drives the large shunt gate, sat near the loop's crossing. A capacitor
on fdrain, a bypass capacitor across XMlevel and a shorter or longer damping
resistor in series with the decoupling capacitor all made it worse. Six times
the current without a wider XMlevel raised its vgs, pushed fdrain to 1.08 V
and left the tail and the assist mirror out of saturation at tt (-43 and
-108 mV in ``convert``). XMlevel and its sink now run at 1 uA, twice the
first cut, with XMlevel twice as wide, so vcmi and fdrain keep their levels.
``vcmi_pm_deg`` is 57.7 to 63.7 degrees at the five corners (``signoff sim
signoff/papwin.toml vcmi --schematic``).

A 10 uA step pushed into vcmi with only 1 pF on it rang at 25 to 35 MHz
(41% of the first peak at tt, an equivalent 30 degrees). The converter never
presents that case, because the island hangs on vcmi while large currents
flow at wake-up, so the bench steps 10 uA only with the island's load.

1.29 Offset of the open loop in the AC benches
----------------------------------------------

With mismatch samples, the open loop of integrator1 at DC carried the
opamp's offset times its gain to the outputs, 18 to 20 mV at tt, and the
operating-point guard of ``loop`` and ``zin`` refused every sample. An
inductor across C1 would close the loop at DC but would also set the input
common mode to the output common mode. The benches now move the hold
voltages of the input island against the differential output through a
servo with a time constant of 1e6 s, which closes the loop at DC and is
gone from every frequency of the sweep. integrator2 gets its own servo in
``loop``, slower still, because its gain is read at 10 mHz. With the
cross-coupled pair of integrator1 (section 1.30), one sample of eight at
ss_cold found an operating point with the servo railed, the input common
mode 0.28 V off vcmi and the outputs 0.19 V apart, and the guard refused it.
A nodeset starts the servo at zero and the island at 0.25 V, and all 16
samples at ss_cold and ff_hot pass.

1.30 Leak of integrator1 under chopping
---------------------------------------

The ``leak`` bench runs integrator1 with both choppers at 500 kHz and the
bridge in place, starts from a known differential charge on C1 and fits the
decay once a drive period. On the first cut it measured a time constant of
218 us at tt, against the 500 us of the row, with an open-loop gain of
32.6 dB. The NMOS loads limited the gain. At the 0.27 V they have, the
cascodes lose about 0.8 of their current per volt of drain voltage even at
L = 2 um, and with about 90 mV across the triode devices a cascode raises the
load only about threefold. Longer cascodes (40/2 um) and a longer input pair
(L = 0.7 um, 28 um2 of gate each) reached 35.1 dB and 298 us. A longer
triode device gave 1.5 dB more but left only 23 mV of static cascode margin
at ff_hot.

A cross-coupled PMOS pair on the gm-stage outputs now cancels 67 to 73% of
their conductance, for 44.7 to 46.4 dB over the corners. A 4/0.5 um pair on
its own tail, in deep weak inversion, spread the gain from 41.4 to 49.8 dB
over the corners. Scaled to the input pair's W/L and current (1/85) and fed
from the same bias mirror, the share holds over the corners. Above a share
of one the stage would latch. A stacked tail of two 1 um devices left the
upper one in triode with its gate on ib, so one 0.95/2 um device feeds it.
With the hold capacitors gone the leak is 530 to 745 us over the five corners
on the schematic (``signoff sim signoff/papwin.toml leak --schematic``).

1.31 Chopper gap without hold capacitors
----------------------------------------

Removing the 1 pF hold capacitors from the chopped gm-stage outputs with
nothing else changed left the outputs floating in the chopper gap, and the
NMOS cascodes fell to -25 mV of margin at ss_cold (schematic, ``convert``).
The delay resistors of chopclk are now 10 kohm in place of 25 kohm, which
keeps both clocks under 0.6 V for 0.6 to 1.4 ns over the corners, and
0.5 pF from each input node to vss slows the inputs while both choppers are
open. Only the virtual-ground error flips across a chopper edge there, so
that capacitance loads the bridge like about 1 Mohm, far less than on the
gm-stage outputs. The cascodes keep 93 mV at ss_cold. The input capacitors
cost about 4% of the leak time constant at ff_cold (530 us, against 552 us
without them).

1.32 Wiring of the drawn core
-----------------------------

On the first drawn core the tracks of the two chopped gm-stage outputs ran
side by side, with 19.7 fF between them (``signoff extract``). With vdd
between them it is 0.5 fF, and a spare slot below o1n balances the two at
44 and 50 fF. Four of the seven column tracks of the C1 array first carried
pa, which gave pa 530 fF against 464 fF on pb. The middle gap now holds one
pa and one pb track, which gives 550 and 558 fF, and 225 fF from each island
to its own follower output.

1.33 Wiring load on the gm-stage outputs after the resize
--------------------------------------------------------

The first drawing of the resized core put 70.5 fF of wiring on o1p and
77.7 fF on o1n (``signoff extract``, capacitance only). About 37 fF of each
came from the wide vdd track 0.6 um from both output tracks, and the o1n
drops, two tracks longer than the o1p drops, picked up about 7 fF more from
their neighbours. Empty slots on both sides of the vdd track, and o1p drops
that run on to the o1n track, give 60.0 and 60.6 fF with 1.46 fF between the
outputs. ``leak`` on the extracted core then gives 519 us at ff_hot, against
544 us on the schematic.

1.34 Gain of integrator2
-----------------------

A degenerated pair cannot give more gain than gm ro of its input device, 48
at 0.6/4 um and 66 at 16/32 um at the ss_cold operating points, so a longer
channel or a lower current alone stops near 36 dB. At ss_cold the outputs
swing 0.62 to 0.83 V at 1.08 V in a conversion, which leaves no room for a
PMOS or an NMOS cascode with 50 mV of margin. A PMOS common-source stage now
drives the outputs, and C2 (16.2 pF a side) with Rff in series is its Miller
branch, so the gm stage still integrates on C2 and Rff still adds the
proportional path. The kit's MIM cell stops at 8 pF, so each side of C2 is
three units. The DC gain is 58.4 to 61.8 dB over the five corners (``loop``,
``a2_db``). The proportional path now lags 12 to 16 degrees at 500 kHz
(14 to 17 before) and its gain is about 1 dB higher, because the output
resistance no longer shunts Rff. integrator2 draws about 10 uA at tt, against
5.3 uA before.

1.35 Common-mode feedback through two stages
--------------------------------------------

With the whole first-stage load under common-mode feedback and no
compensation, ``pm_cmfb2_deg`` was -51 to -69 degrees at the five corners.
Capacitors from the Miller nodes to cmfb reached only -8 degrees at tt and
added lag to the proportional path. The feedback now acts on a quarter of the
first-stage load, the rest mirrored from ib, with 4.5 pF on cmfb, which gives
73 to 79 degrees. A 1/2 um share device left the sense transistor XMkb with
62 mV of margin at ss_cold, and a 4/2 um one lifts cmfb by about 60 mV.

1.36 Comparator kick on integrator2
-----------------------------------

The comparator's kick pulled the output common mode of integrator2 more than
20 mV off its target for a few ns at each trigger edge, so the wake-up bench
read 37.1 us at ff_cold. 150 fF on each output, 24 fF of Miller capacitance
from each Miller node to its output and a 2.2 uA output stage hold it within
-15 to +6 mV.

1.37 Wake-up of integrator2
---------------------------

The 4.5 pF on cmfb starts at vdd, and the 0.25 uA tails of the feedback
pairs slewed it down at 0.02 to 0.03 V/us at ss_cold, so the output common
mode entered its 20 mV band only after the release, at 20.07 us. A preset of
cmfb to ib during reset gave 13.2 us but left the reset-state common mode
unregulated, which moves the bench's own target, so it was not kept. Each
feedback pair now gets 1 uA more tail while rst is high, switched at the gate
so that the loop stays closed and the extra tails sit in saturation with no
current after the release. Switching the boost off stepped the tail nodes and
kicked vref 0.1 V through the sense gates, and the diodes that set vref carry
only a few nA at ss_cold, so it took 6 us to recover. 1.2 pF to vdd and
0.6 pF to vss in the diode ratio now hold vref from the supply ramp on, and
the diodes are 3 um long. Wake-up is 4.5 to 12.5 us (schematic, ss_cold,
ff_cold, ff_hot; tt and ss_hot 12.9 and 12.7 us with the boost switched at the
source).

1.38 integrator1 at the crossed corners
---------------------------------------

At ff, 1.08 V and 85 C the leak read 452.7 us and at ss, 1.08 V and -40 C
with fast passives 488.4 us (extracted core, ``leak``). At 1.08 V the input
pair's source sits closer to its well, so its threshold is lower, the tail
node ts sat 36 mV lower and the input devices kept only 0.25 V across them.
Their output conductance rose to 1.6 uS and the cross-coupled pair's share
fell to 65%. The cascodes are now 40/3 um (replica 10/3 um) and the input
pair 30/0.93 um, with the same 28 um2 of gate. The cross-coupled pair
cancels 73 to 83% of the output conductance over the five corners
(schematic, differential resistance at o1 with and without its tail), and
a1_db is 47.3 to 50.3 dB (``loop``, extracted core).

At fs, 1.08 V and -40 C the output common mode sat 28 mV under cmtr, past
the 20 mV guard of ``leak``. XMRC fed vcn straight, with 0.7 to 1.0 V across
it against 0.3 to 0.7 V on the tail XMT, so it carried 2 to 5% more current
per unit than the tail's share. With only 50 mV across the triode devices at
that corner, the error moved the outputs by 28 mV. XMRI, a quarter-scale
input device with its gate on vcmi, now sits between XMRC and vcn, so XMRC
sees the tail's drain voltage. The offset is at most 14.8 mV at the crossings
and 14.5 mV at the five corners, what is left being the cross-coupled pair's
0.1 uA a side, which the replica does not carry.

Three settings were tried. The first (input pair 34/0.82 um) left 486.4 us at
ff, 1.08 V and 85 C. The second, kept, gives 514.5 to 887.4 us at the seven
crossings and 600.4 to 846.3 us at the five corners (``signoff sim
benches/crossings.toml leak`` and ``signoff sim signoff/papwin.toml zin loop
leak drift``, extracted core). With 8 mismatch samples at ss_cold and ff_hot,
a1_db stays at 46.7 to 48.6 dB and no sample latches.

1.39 Off-grid straps in the drawn core
--------------------------------------

Input-pair fingers of 3.75 um put the source and drain straps at a quarter
of the finger width, 0.9375 um, off the 5 nm grid, and DRC found 216
off-grid shapes on Metal1 to Metal3 and Via1 to Via2. The layout script
snaps strap heights to the grid.

1.40 Opamp noise read at the outputs
------------------------------------

The first block run of the model read .noise at integrator1's outputs and
referred it to a current source between the inputs. That gave 8.1 pA2/Hz at
500 kHz, 98.6% of it from the opamp, and a resolution of about 9 mK. The
opamp's voltage noise reaches the outputs directly through C1 (as v_n times
omega C1), which the loop shapes like any noise after the first integrator,
so that part is never integrated. The noise is now read as the differential
voltage across C1, the integrated charge. At tt it is 0.148 pA2/Hz at
500 kHz, 0.112 of it from the bridge resistors and 0.036 from the opamp and
the rest (extracted core, the model's block run).

1.41 Opamp low-frequency noise in the model
-------------------------------------------

The first model also added the opamp's input-referred noise at 100 Hz
(643 nV/rtHz at tt) times the bridge's output conductance at the odd
harmonics, as if the merged chopper turned it into a square wave at the
island. That term alone gave 8.9 mK. It does not exist here, because the
opamp's gates sit on the island, ahead of the merged chopper, so that noise
stays a slow voltage at the island. The bridge has no DC path and draws
almost nothing from it, and the charge that the chopper's parasitics take at
each edge comes at even harmonics, which the square demodulation does not
bring to DC. The model leaves the term out and prints the opamp's
low-frequency noise in its report.

1.42 Clock tree of the logic
----------------------------

With 100 um between clock buffers, the root buffer of the 200 um logic block
drove 16 leaf buffers, past the Liberty fanout limit of 8.
``CTS_BUF_DISTANCE = 50`` adds a level and no fanout violation is left. The
tree builder then used sg13g2_buf_16 for all 21 clock buffers, 69.8 uW at
typ. ``CTS_BUF_LIST`` now holds buf_1, buf_2 and buf_4, and the routed logic
takes 49.1 uW at the same slack (``make flow``).

1.43 New logic output in the co-simulation
------------------------------------------

The bit-select strobe ``take_bit``, a new output of papwin_ctrl for the
decimator, stopped the Verilator build of ``papwin_ctrl_cosim``, where a
missing pin is an error. The wrapper leaves the pin open by name and keeps
its two vectors.

1.44 Icarus crash in the decimator bench
----------------------------------------

vvp 13.0 crashed on bench tasks whose local declarations had initialisers
that called functions, and it mis-compiled a ``case`` on a string variable.
The bench declares and assigns separately and uses an enum for the kind of
stream.

1.45 Block runs of the model under mismatch
-------------------------------------------

The first run of the model with 8 mismatch samples at tt, ss_cold and ff_hot
gave no figure in 9 of 24 samples. In 6 of them the comparator did not
resolve its 10 mV test input, which the comparator's offset in those samples
exceeds, and the delay run now drives it with 50 mV. In 3 samples at ss_cold
integrator1's output common mode sat 25 to 31 mV off the replica's reference
in the leak run, past the 20 mV that ``leak`` allows without mismatch. The
model's leak run refuses only an offset above 50 mV, a common-mode loop that
does not regulate, and ``leak`` keeps its 20 mV. The planted rppd bridge then
stopped the block runs, whose flicker estimate read only rsil, so it now
takes the flicker parameters of whichever kit resistor the bridge uses.

1.46 Supply path in power-down
------------------------------

With en low the converter drew 65.2 uA at tt (``off``, schematic blocks with
the extracted integrator1). In the bias block XMdoff held fdrain at vdd while
XMtoff grounded ctail, so XMcmpa of the source assist conducted from vdd to
vss. XMdoff is now an NMOS that holds fdrain at vss, and the current fell to
0.062 uA at tt.

1.47 Floating mirror gates in power-down
----------------------------------------

With the path of 1.46 cut, ib1 still settled at 1.06 V at tt, held only by
the leakage of the bias sinks, and integrator1's mirrors, ten times its
diode, multiplied that leakage. integrator2's PMOS gates floated too (km
0.23 V, xp and xn 0.17 V and cmfb 0.10 V below vdd at ff_hot), so its output
stage carried 0.18 uA. Two PMOS clamps in the bias block now hold ib1 and ib2
at vdd while en is low, and integrator2 takes en and holds km, cmfb, xp and xn
at vdd through long PMOS devices. Settled at ff_hot the converter draws
0.888 uA without the integrator2 clamps and 0.710 uA with them. The rest is
leakage of off devices: 72 and 28 nA through the new clamps into the sinks,
60 nA through XMoffp, 116 nA in integrator2's CMFB tails, 72 nA in the logic
boundary buffers, 39 nA in the driver and 37 nA in the chopper clocks. The
three diodes that set integrator2's common-mode reference stay on (188 nA at
ff_hot), because switched off, vref would need about 20 us to recover on its
1.8 pF from their tens of nA.

1.48 Settling of the off current
--------------------------------

The first ``off`` deck ran 60 us and called the current settled when two
windows agreed. integrator2's outputs were still discharging through leakage
at an almost constant current, which looks settled. A run of 1 ms with the
windows 600 to 800 us and 800 us to 1 ms (within 1% or 2 nA) then gave no
figure at the crossing sf_hot, where the current fell from 0.210 uA to
0.205 uA between the windows and settled at 0.182 uA only after about 2 ms.
The deck now runs 3 ms and compares 2 to 2.5 ms with 2.5 to 3 ms, about 7 s of
CPU a run.

1.49 Wake-up with integrator2's nodes at vdd
--------------------------------------------

With km, cmfb, xp and xn held at vdd in power-down, integrator2 starts from
vdd at each enable. The wake-up moved from 8.56 to 12.80 us at ss_cold, where
out2 is now the slowest common mode, and from 12.71 to 3.91 us at ff_cold, so
the worst corner stays near 12.8 us against 20 us (``wakeup``, before the
change of 1.51).

1.50 Operating point of the block benches
-----------------------------------------

With the bias block in ``zin`` and ``loop``, mismatch sample 14 of 30 of
``loop`` at ss_cold still gave no operating point. The offset servo (gain 100
through 100 Mohm) started with the outputs at 0 V, and the nodeset held only
the servo and the island. Every node that the servo loop passes is now seeded
(servo and error at 0 V, hold nodes, inputs and C1 plates at 0.25 V, gm-stage
outputs and follower gates at 0.35 V, outputs at 0.8 V), and sample 14 gives
111.8, 103.8 and 80.5 degrees. ``drift`` read 674.3 mV at ss_cold_fastrc
(trim code 0, ck low). Its operating point had failed and ngspice had fallen
back to an unsettled transient, whose charging current read as leakage. The
same seeds give 0.27 mV there. Setting the fallback's time to zero does not
help, because ngspice still runs it. A deck cannot see the fallback, so the
seeds are what guards it.

1.51 integrator2's CMFB on the real bias
----------------------------------------

Fed from the bias block, integrator2 takes 2.76 uA at ff_cold where its
ideal source gave 2 uA, and its common-mode phase margin at ff_cold fell from
72.6 to 64.6 degrees. Mismatch sample 17 of 30 there gave 54.4 degrees
against the row's 55. With XCk raised from 4.5 to 6.3 pF the 30 samples at
ff_cold gave at least 70.6 degrees, but the wake-up at ss_cold grew from 12.8
to 17.4 us. cmfb now starts at vdd (1.47) and slews about 0.43 V down. In
reset the output common mode barely moves with cmfb, so the loop integrates a
few mV of error into XCk and cmfb creeps at about 0.025 V/us until the
release. XCk is 5.4 pF as a compromise: at least 64.6 degrees over the 30
samples at ff_cold (``signoff sim ... loop --corner ff_cold --samples 30``)
and a wake-up of 15.6 us at ss_cold, 4.5 us after a 1 us off time
(``wakeup`` and ``rewake`` at ss_cold).

1.52 Power of the routed logic
------------------------------

With the decimator on bit_clk the first routed cut took 19.94 uW at typ,
past the 18 uW of its row. The 17 registers at 8 MHz took 10.7 uW, and the
tree builder had made every 8 MHz clock buffer a buf_4. Two of those
registers copied ``!phase[3]`` and ``!released`` exactly, so drvp and rst now
come from those registers, and ``CTS_BUF_LIST`` holds buf_1 and buf_2 only.
The routed logic takes 17.30 uW (``make flow``). A counter of the six reset
periods on a slower derived clock would have saved about 1.5 uW, but it is
cleared only by an en edge and came up unknown in simulation, where the
8 MHz registers are cleared by any clock edge while en is low.

1.53 Operating point of the model's chopper run
-----------------------------------------------

With the bias block in the model's block runs, the chopper-delay run (chopper
clocks from a kit buffer, integrator1 held as in ``leak``) found no operating
point at ss_cold in 4 of its 9 runs: the first Newton solve, the gmin steps
and the source steps all failed, and ngspice fell back to a transient
operating point, which the project's runs refuse. The same deck converged with
an ideal 3.5 uA and 0.24 V in place of the bias block, and seeding
integrator1's nodes did not help. ``.option noopiter``, which goes straight to
gmin stepping, converges in all nine runs at ss_cold, and the model there
meets its inaccuracy row with 0.024 C (``signoff sim ... model --corner
ss_cold --samples 8``).

1.54 Harmonic cut of the resolution
-----------------------------------

The model read every noise source at the virtual ground as charge on C1: the
.noise output across C1 over the gain from a current source between the
inputs. Sources after the output chopper (the compensation resistors, the
followers and the output chopper's switches) reach that output directly,
without being integrated, and their input-referred density rose as f2, so the
opamp's share grew with the harmonic at which the sum stopped (0.56 mK at the
99th, 37% more at the 199th). The noise deck now groups the devices by the
nets they touch (gp, gn, ccp, ccn, outp, outn, fbp, fbn mark a device after
the output chopper), which holds on the extracted netlist where devices are
renumbered. Those sources enter as a voltage at integrator1's output that the
loop shapes like quantization error, and the rest are weighted by the share of
each harmonic that reaches C1 as charge (0.12 at the 199th harmonic, 1e-3 at
the 2185th). Read the old way the sources after the output chopper gave
0.338 mK, through the loop they give 0.012 mK, and the resolution at tt went
from 0.887 to 0.829 mK (``signoff sim ... model --corner tt``, extracted core).

1.55 Decimator weights at 625 periods
-------------------------------------

The sinc2 weights of the measurement code were defined for an even number of
periods only, so the model could not give the resolution at the decimator's
shortest length. The model now takes the decimator's own weights, two boxcars
of 313 whose peak is used once.

1.56 Operating point of the noise deck
--------------------------------------

The noise deck's operating point passed the rsil model's vmax on the way, and
the OSDI model warned on the bridge's output resistors. Nodesets on the
bridge's inner nodes start it near its solution, and no warning is left.

1.57 Blocks at the corner's temperature in the model
----------------------------------------------------

The model ran every block at the corner's temperature and swept only the
bridge, although integrator1's input impedance alone moves by half over the
range. The nominal die now runs every block whose figures move with
temperature at -40, -15, 27, 65 and 85 C chip temperature, with the bridge at
the same temperature, and the model takes each figure from the quartic
through the five points. A piecewise-linear fit left kinks that the
polynomial and the trim read as nonlinearity. At tt the input impedance moves
from 1606 to 2354 ohm and, held at its 27 C value, would change the error
after the two-point trim by 0.038 C; the merged chopper's on-resistance moves
it by 0.080 C (``signoff sim ... model --corner tt``, extracted core, table
``chip_temperature_effect_c`` of model.json). A mismatch sample runs its
blocks at 27 C and takes the nominal die's change with temperature from
``papwin/chip_temperature.json`` (``make chip-temperature``), which costs 91
to 106 s of CPU a sample against 6.5 to 8.5 minutes for a nominal run. A
nominal run at a corner that the file holds prints ``chip_file_diff``, the
largest relative difference of its figures from the file's, which the project
row ``chip_temperature_file`` holds to 0.1%, so a stale file cannot pass.
Reruns of the same decks agree to about 1e-6, and a figure 0.1% off moves a
sample's error after trim by far less than 0.001 C. The check first stopped
the run itself, and then the planted fault ``bridge_rppd``, which changes the
bridge and so the island's figures, left the resolution row without a value
instead of failing it (found by a clean-clone run of ``.ci/run``); as a row
it leaves every other figure of the run in place.

1.58 Labels of the bridge deck's temperature pairs
--------------------------------------------------

The first bridge template failed with "indexing a scalar" and, once past
that, labelled its points wrongly: ngspice cannot index a vector of one
element, and ``compose`` reads "0 -40" as 0 - 40. A leading dummy entry and
parentheses around every value mend both, and the pytest case on ideal arms
checks the pairs.

1.59 Island hold of the on-resistance run
-----------------------------------------

The on-resistance run refused ff_hot at 85 C, because gate leakage through
the 100 Mohm holds put the island 10.1 mV off vcmi. The holds are 10 Mohm,
which moved the tt figures from 2623 ohm and 0.931 pF to 2607 ohm and
0.958 pF.

1.60 The merged chopper's swap
------------------------------

At each dem edge the C1 plates sit R_on times the bridge current from the
island, and the chopper swaps them, so the island steps by about four times
4.6 uA times 2.6 kohm, 48 mV, which matches the 40 to 47 mV of the tt
waveform (``convert`` now prints 37 to 62 mV as ``island_mv`` by bridge
temperature). The model carries this as a later demodulation edge by
R_on C_island for each state (0.45 degrees at tt, 2607 ohm and 0.958 pF).
The size is not settled. ``agreement`` at tt gives 0.0147 with the swap,
0.0074 without it and 0.0110 with it reversed, all within the 0.03 limit,
but 32 periods quantize the mean to about 0.005, so the comparison cannot
separate them (section 4).

1.61 Polynomial fitted on a batch
---------------------------------

The polynomial was fitted to the tt run that the inaccuracy row then judged,
so its error there was the fit's own residual. It is now fitted to give the
least squared error after the two-point trim over a batch of 45 model runs
that the sign-off does not judge (``make transfer``): tt, ss and ff with the
RC product scaled from 0.745 to 1.29 of typical in steps of about 3.5%, the
nominal die and two samples of seed 7 each, keeping 2.5% from the RC of every
sign-off corner. Fitting the polynomial's gain over all points pooled
flattened it (a gain correction of about 1.25), so the shape is searched and
the offset and gain come from the slope within each run.

1.62 Shape of the single-point correction
-----------------------------------------

A straight line from the trimmed RC position to the gain correction left
0.23 C on ideal Wien bridges from 0.75 to 1.3 of the typical RC, so offset
and gain are parabolas in the trimmed position; a population made from a line
gives that line back (``tests/test_trim.py``). A constant step of each code
in units of the mean moved by up to 0.011 (about 4 K) across one code, so the
steps are taken in 100 ln x of the ideal bridge, and even there they moved by
about 0.1, so each code's step is a line in the code-1 position, fitted on
the batch (-12.97, 0, 11.43 and 21.61 against 100 ln of the capacitance
ratios, -13.35, 0, 11.78 and 22.31).

1.63 Operating point of the opamp noise run
-------------------------------------------

The model's open-loop run of integrator1's low-frequency noise found no
operating point in one sample of the fit batch (seed 70002) at ss at every RC
scale and at tt at three of five, and ngspice fell back to a transient
operating point, which the project's runs refuse. The run only gave a note
on noise that the chopper removes, so it is gone.

1.64 Island hold of the noise run
---------------------------------

Sample 8 of the model at ff_hot gave no figures, because its noise run found
the island 10.2 mV off vcmi, past the 10 mV that the run allows: the island's
common mode was held through 100 Mohm, as in ``zin``. The noise run now
holds it through 10 Mohm, which is still open at 500 kHz next to about
2 kohm of island, and marks the holds noiseless (``noisy=0``) so that a bench
element adds nothing to the noise. The same change in the model's input
impedance run moved zin at ff_hot by more than the 0.1% that the committed
chip-temperature file allows, and that run keeps its 100 Mohm.

1.65 Wake-up from a settled power-down
--------------------------------------

``wakeup`` and ``convert`` enable 1 us after the supply ramp, when the ramp
has coupled integrator2's outputs up to about 1.1 V through C2, and
``rewake`` holds en low for only 1 us. In a longer power-down the outputs
leaked to vss through the off sinks XM6p and XM6n, in 0.3 ms at ff_hot and in
more than 50 ms at ss_cold, while XMoffp and XMoffn held the Miller nodes at
vdd, so C2 charged to about vdd. After the next enable the CMFB sense devices
sat off with their gates at 0 V, cmfb stayed at vdd, and only the gm stage's
net 0.25 uA a side slewed the 16.2 pF of C2, at 15 to 20 mV/us. The
``resume`` bench starts the converter from the power-down operating point
and runs 32 periods after the release at each bridge temperature. On the
design before the fix, at ss_hot, integrator2's output common mode was still
outside its 20 mV band at the end of the run with the bridge at -40 and 27 C
and entered it 77 us after enable at 85 C, so the bench printed no wake-up.
The means were 0.493, 0.801 and 0.945, and at 85 C the bits were five zeros
followed by 27 ones.

A slew boost during reset was weighed first: about 4 uA more tail a side in
the gm stage, with a CMFB load share 16 times larger switched in beside it so
that the reset operating point stays that of the run. It was not built,
because the CMFB loop gain rises with that share during reset and the
switched share steps cmfb at the release. PMOS clamps XMoffop and XMoffon
now hold the outputs at vdd while en is low. Both plates of C2 then sit near
vdd, as both sit near 0.75 V in operation, so C2 keeps close to its
operating charge however long en stays low. With vdd across the off sinks
the powered-down current at ff_hot rose from 0.710 to 0.937 uA (``off``),
104 nA through each sink. NMOS switches XMoffsp and XMoffsn below the sinks,
open while en is low, stack them. At 1/0.13 um they gave 0.730 uA but cut
the sink current by 4.4% at ss_cold; at 4/0.13 um they give 0.735 uA, drop
0.3 mV and cut it by 1.0%. ``off`` reads 0.053 uA at tt and 0.735 uA at
ff_hot, and 0.565, 0.226 and 0.186 uA at the crossings ff_hot_lowvdd, fs_hot
and sf_hot. ``resume`` with the 1/0.13 um switches read a wake-up of 5.32 us
at tt, 7.61 us at ss_cold and 7.16 us at ss_hot. At ss_cold its means
equal those of ``convert`` but for one decision at -40 C. In the clean-clone
run of 7f0248e, with the 4/0.13 um switches, ``resume`` woke in 4.53 to
7.61 us over the five corners, with means from 0.268 (ff_cold) to 0.798
(ss_hot) and a least rise of 0.147, and ``wakeup`` and ``rewake`` took at most
11.55 and 4.22 us (both at ss_cold), against 15.65 and 4.45 us before.

The least saturation margin at ss_cold fell from 110.3 to 93.2 mV, in the
CMFB tails XMkt1 and XMkt2 within 1 ns of the release, where the boost tails
switch off and kp steps down. It is not the sink switches: with the bridge at
27 C the ``convert`` deck at ss_cold gives 93.5 mV with the clamps alone,
92.6 mV with the 1 um switches and 93.2 mV with the 4 um ones. Before the fix the output common mode was still 31 mV
above its target at the release, which lifted kp; with the clamps it has
settled there.

ngspice's co-simulated logic gives no outputs at an operating point, so rst
read low there and the island floated. ``benches/powerdown.sp`` therefore
holds the logic's outputs at their levels while en is low, and the
conversion starts from the node voltages of its operating point (``.ic``
with uic). At ss_cold the operating point with en low failed to converge,
in that deck and in the converter testbench, on the designs before and after
the fix, through ngspice's gmin and source stepping, and with KLU in the
testbench. The off devices leak a few fA there, which leaves several nodes
(integrator1's tail, CMFB and output nodes, the stack nodes) held by almost
nothing. A shunt from every
node to vss in that operating point alone converges with 1e13 ohm at every
corner and bridge temperature of the fixed design, but 1e14 and 1e11 ohm
failed at ss_cold and 1e13 ohm once on the design before the fix (ff_cold),
so the bench takes the first of 1e13 and 1e12 ohm that converges and names
it in its report. Between those two shunts at ss_cold, 13 of the 224 nodes
moved by more than 1 mV: the stack nodes, the bias start-up's kickgnd, the
comparator's tail and integrator1's tail and CMFB nodes by up to 0.14 V, and
integrator1's outputs by 3.7 mV. integrator2's outputs, Miller nodes, cmfb
and vref, and ib1, ib2 and vcmi moved by less than 0.2 mV. The bench judges
the power-down settled over the second microsecond before enable, because
rst rises and the comparator's SR latch leaves its metastable operating
point in the first few ns of the run.

2 Simulation cost
=================

One ``convert`` transient of the first cut (79 us: a 1 us supply ramp, 1 us
before enable, 12.3 us of wake-up and 32.5 drive periods, with the
co-simulated logic and 193 transistors) took 220 to 240 s of CPU at tt, about
3 s for each simulated microsecond. With integrator1 extracted, each finger
is a device of its own (115 MOS in integrator1 where the schematic has 35),
and with the resized blocks a transient takes about 13 s a simulated
microsecond: 200 s of CPU for the first 16 us at tt, 141 s with integrator1's
schematic in place of the extracted netlist and 201 s with the first-cut
integrator2 (``ngspice -b`` on the deck of ``convert``, one thread each, two
at a time). The three bridge temperatures run side by side on one thread
each.

Most time points sit at the clock edges. The clock reaches the co-simulated
logic through an analog pulse source and an ADC bridge, and the corners of
each 1 ns ramp cut the time step, so a quiet half period of the 8 MHz clock
takes about 35 points and the median step is 30 ps. A digital oscillator with
the same edges in place of the analog clock, and a largest step of 20 ns in
place of the 5 ns that the print step sets, cut the Newton iterations over
the first 20 us at tt from 54,400 to 29,900 and ``convert`` at tt from 575 s
to 363 s. The bitstreams at -40 and 27 C came out identical and one
decision at 85 C moved. The five corners then stopped with a time step too
small at ss_cold and ss_hot, and every run had printed ``XSPICE time is
behind vtime``, 20 to 183 times: the logic had been stepped to a clock edge
ahead of the analog time, and it cannot step back when a time step is
rejected. A 24 us run at ss_hot with the digital clock and 5 ns steps still
printed it 4 times, and with the analog clock and 20 ns steps never. The
testbench keeps its analog clock and 5 ns steps, and every ngspice run now
fails on that message (``papwin/spice.py``).

A ``.ci/run`` on a clean clone of the earlier blocks was stopped after 44
minutes, when the five corner runs of ``convert`` hit the bench's limit of 30
minutes. ``minutes`` of ``convert`` and ``wakeup`` and the time-out of each
ngspice run are now 90. With the blocks of these notes, a ``.ci/run`` on a
clean clone with an empty HOME took 2510 s (42 minutes) on eight cores and
ended SIGNOFF PASS for integrator1 and SIGNOFF OPEN for papwin with only the
model's and the flow's rows open. That is past the 30 minutes that CI aims
at. Its rows' corners and samples are those of the specification and of the
project rows, so nothing more moves to ``make corners``. A single
``convert`` transient now costs about 6 s of CPU a simulated microsecond
(115 s for the first 20 us at tt, four runs side by side).


With the power-down, ``off`` and ``rewake`` at five corners, and the bias
block in the block benches and the model's block runs, the clean-clone run
and the CPU time of each bench are given in the README (section 3). A
``convert`` run of three transients at tt took 2194 s of CPU and 31 minutes
of wall time beside the other benches of that run, and ``rewake`` adds five
transients of 63 us.

3 Choices where the plan is silent
==================================

3.1 Spare bias output
---------------------

The bias block keeps three mirror outputs as planned. integrator1 takes ib1
(5 uA) and integrator2 ib2 (2 uA). ib3 is kept for a later voltage-readout
bridge and is tied to vss in the top level, so it carries no current. It is
left out of the saturation margin by its drain net.

3.2 Output common mode of integrator2
-------------------------------------

integrator2 sets its output common mode at 2/3 of vdd from a stack of three
PMOS diodes, 0.80 V at 1.2 V, 0.72 V at 1.08 V and 0.88 V at 1.32 V, where
the plan named 0.75 V. A fixed 0.75 V would need a reference input that the
block does not have. The comparator resolves 1 mV over 0.6 to 0.9 V of input
common mode.

3.3 Logic port names
--------------------

``bit`` is a keyword of SystemVerilog, so the control logic names that input
``bit_in``. Its enable output ``bias_en`` follows ``en`` without a register,
and every other output is gated by ``en``, so every output is defined from
power-up, before any clock edge.

3.4 Decimator clock and conversion length
-----------------------------------------

The decimator is clocked by ``bit_clk`` of the control logic in place of a
phase counter of its own, so the chip keeps one phase counter and one enable
sequence, and the decimator cannot take a bit on another edge than the
demodulation does. Its ports are therefore bit_clk, en, length, bit_in, word
and valid, where the plan listed clk, en, bit, length, word and valid.
``length`` is taken on the first edge of ``bit_clk`` after the release and
holds until en falls, so a new length takes effect at the next enable. The
host wakes the converter for each conversion, and the constraints can treat
the input as static. Code k selects 625 times 2 to the k periods, which
doubles at each step. The odd length of 625 periods is two boxcars of 313,
whose peak weight is used once.

3.5 Enable of integrator2
-------------------------

integrator2 takes en as a port of its own, after rst. Its rst is high both in
power-down and in the 12 us reset after enable, when the block must run, and
its ib cannot tell power-down from operation, so no existing port could hold
its gates at vdd while en is low.

4 Open points
=============

The cross-coupled pair of integrator1 cancels up to 83% of the gm-stage
output conductance at ff_cold, which leaves 17 points to the latch. ``make
corners`` runs 30 mismatch samples of ``loop`` at ff_cold for it too.

The saturation margin row is judged at ss_cold only, as the specification
sets it. A ``convert`` run at ff_hot on the current design (integrator1
extracted, ``signoff sim ... convert --corner ff_hot``) gives 34 devices below
zero. XMrshunt, the diode of the vcmi buffer's source assist, reads -36.2 mV.
Its vds equals its vgs, so it cannot leave saturation, and the figure only
says that the kit model's vdss of a diode at that bias exceeds its vgs. The
other diodes read positive (XMnb of integrator2 18.0 mV, XMpd 27.9 mV). The
level-shift sink XMlsink of the vcmi buffer reads -32.7 mV and is in triode
at ff_hot, because the shunt gate that it sinks sits low there. The vcmi rows
are met at ff_hot all the same (``vcmi`` 60.4 degrees). The NMOS cascodes of
integrator1 read -11.8 mV (the 16 fingers of XMCN) and -3.7 mV (the 16 of
XMCP), while the leak time constant there stays at 616 us against 500 us. No
row covers ff_hot.

The proportional path of integrator2 lags 12 to 16 degrees at 500 kHz.

The size of the merged chopper's swap in the model rests on a first-order
argument (1.60). ``agreement`` at tt fits the transistors better without it
(0.0074) than with it (0.0147), but 32 periods cannot settle a difference of
that size. A longer transistor run, or a transient of the island alone over
a few chopper edges, would fix it; neither was run.

At ss_hot the saturation margin over a conversion is 37.7 mV (the bias
block's XMrshunt) and falls to 14.4 mV in one of five mismatch samples (the
CMFB tail XMkt2 of integrator2), against the 50 mV that the specification
asks at ss_cold only (section 5.3). No row covers it.

With the decimator on ``bit_clk`` (section 7) the routed logic takes
17.30 uW at 8 MHz at its typical corner (14.4 uA at 1.2 V), inside its
budget of 15 uA with 0.6 uA to spare. Transistors and logic together take
about 94 uA at tt.

While en is low, integrator2's three reference diodes still conduct (1.47),
188 nA at ff_hot, so not every path from vdd to vss is cut. The powered-down
current stays under the 1 uA of its row at every corner and crossing.

The kit's KLayout deck runs on the routed logic with its global density and
fill-coverage rules switched off (``densityRules=false``). On the unfilled
block they gave 15 markers, all rules of the finished chip, where the logic
sits inside the analog top and is filled with it.

The resolution meets 1.5 mK but misses the 0.8 mK stretch row (section 6)
with 0.829 mK at tt. The bridge's own thermal noise takes 0.664 mK, already
above the 0.64 mK of the budget, and integrator1's sources ahead of the output
chopper 0.466 mK against the 0.25 mK that the budget allowed them. About half
of that is the input pair, whose voltage noise drives current into the
bridge's output admittance and the island capacitance, and most of the rest
comes from the input chopper switches and the CMFB triode devices.

5 Crossed corners and mismatch
==============================

``make corners`` runs the benches at corners that cross transistors,
passives and supply within the specification's ranges (``benches/crossings.toml``):
ss at 1.08 V and -40 C with the fast passives (ss_cold_fastrc), ff at 1.08 V
and 85 C (ff_hot_lowvdd), ff at 1.32 V and -40 C with the slow passives
(ff_cold_slowrc), and sf and fs at 1.08 V, -40 and 85 C. Sections 5.1 and the
last table of 5.3 come from the first and the last command of the target,
run on the design as committed with these notes (the block benches on the
bias block, integrator1 extracted and every other block on its schematic).
The two ``convert`` commands of the target were not run again on this design
(the power-down, the bias block in the block benches and the larger XCk), and
their figures in 5.2 and 5.3 come from the design before these changes. Each
run's log is kept in ``build/corners/``.

5.1 Block benches
-----------------

The first command of the target runs every block bench once at the seven
crossings (``signoff sim benches/crossings.toml startup vcmi bridge_phase
comparator zin loop leak drift off --corner ... --samples 0``). The table
gives the worst figure of each. Every row is met.

.. list-table::
   :header-rows: 1

   * - Bench
     - Worst figure at the crossings
     - Where
   * - ``startup``
     - 0.160 us
     - sf_hot
   * - ``vcmi``
     - 58.2 deg
     - ss_cold_fastrc
   * - ``comparator``
     - 0 errors, 1.59 ns
     - ss_cold_fastrc
   * - ``zin``
     - 3.05 kohm
     - sf_hot
   * - ``loop``
     - 107.7 deg, 92.2 deg, 73.9 deg, a2_db 57.5 dB
     - sf_hot, ff_hot_lowvdd, ff_cold_slowrc, ff_hot_lowvdd
   * - ``drift``
     - 4.49 mV
     - ff_hot_lowvdd
   * - ``leak``
     - 520.6 us
     - ff_hot_lowvdd
   * - ``off``
     - 0.544 uA
     - ff_hot_lowvdd

``off`` ran at the five sign-off corners in the same way, 0.710 uA at ff_hot
the worst of all twelve. Before the change of note 1.38 the leak read
452.7 us at ff_hot_lowvdd and 488.4 us at ss_cold_fastrc, and gave no figure
at fs_cold, where the output common mode sat 28 mV off cmtr. The bridge phase
at code 1 spans -10.8 to +7.7 degrees over the crossings, from the slow
passives to the fast ones.

5.2 Whole converter where the trim has the least room
-----------------------------------------------------

``convert`` runs at the two crossings of passives against transistors
(``signoff sim benches/crossings.toml convert --corner
ss_cold_fastrc,ff_cold_slowrc --samples 0``). The trim takes both ends of its
range there, code 3 with the fast passives and code 0 with the slow ones,
and every row of the bench is met.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Means at -40, 27, 85 C
     - Supply
     - Saturation margin
   * - ss_cold_fastrc
     - 3
     - 0.305, 0.515, 0.658
     - 74.2 uA
     - 52.9 mV (integrator2 XMkb)
   * - ff_cold_slowrc
     - 0
     - 0.401, 0.621, 0.776
     - 81.5 uA
     - 113.5 mV

Before note 1.38, on the earlier integrator1, the margin at ss_cold_fastrc
was 48.8 mV on the same device.

5.3 Mismatch
------------

Five fixed-seed mismatch samples of ``convert`` run at ss_hot and ff_cold,
the corners of the highest and the lowest means (``signoff sim
signoff/papwin.toml convert --corner ss_hot,ff_cold --samples 5``). The
three mean and rise rows are met by every sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Lowest mean
     - Highest mean
     - Smallest rise
     - Saturation margin
   * - ss_hot, nominal
     - 0
     - 0.423
     - 0.798
     - 0.151
     - 37.7 mV (bias XMrshunt)
   * - ss_hot, 5 samples
     - 0
     - 0.419 to 0.426
     - 0.794 to 0.801
     - at least 0.151
     - 14.4 to 37.4 mV (integrator2 XMkt2)
   * - ff_cold, nominal
     - 3
     - 0.268
     - 0.647
     - 0.154
     - 108.0 mV
   * - ff_cold, 5 samples
     - 3
     - 0.265 to 0.272
     - 0.643 to 0.647
     - at least 0.151
     - 76.6 to 114.8 mV

The specification judges the saturation margin at ss_cold only. This run
holds the bench's rows at the corners it is given, so its log reports the
margin row as missed at ss_hot, and the target ends with an error. The
margin at ss_hot is listed under the open points (section 4). The sigma of
the means over the samples is 0.002 to 0.004, one or two bits of the
32-period bitstream.

Thirty fixed-seed samples of ``zin`` and ``loop`` run at ss_cold, ff_hot and
ff_cold, on the bias block (``signoff sim signoff/papwin.toml zin loop
--corner ss_cold,ff_hot,ff_cold --samples 30``). ff_cold is added for the
cross-coupled pair of integrator1, whose share of the output conductance is
highest there, and for integrator2's CMFB, whose bias current is highest
there. The table gives the range over the samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
     - ff_cold
   * - zin
     - 2.67 to 4.18 kohm
     - 1.37 to 1.72 kohm
     - 0.89 to 1.21 kohm
   * - pm_deg
     - 107.2 to 117.0 deg
     - 110.8 to 116.6 deg
     - 118.6 to 126.0 deg
   * - pm_cmfb1_deg
     - 101.6 to 106.7 deg
     - 92.5 to 93.0 deg
     - 97.0 to 99.3 deg
   * - pm_cmfb2_deg
     - 79.6 to 80.9 deg
     - 75.5 to 77.7 deg
     - 64.6 to 75.7 deg

Every sample gives its figures and every figure meets its row. Sample 14 of
``loop`` at ss_cold, which gave no operating point before note 1.50, gives
111.6, 104.8 and 80.5 degrees, 47.4 dB and 61.4 dB, and its ``zin`` sample
3.33 kohm. On the bias block zin at ss_cold rises from 2.37 to 2.80 kohm over
the samples with the ideal 5 uA to 2.67 to 4.18 kohm, because the bias block
gives 3.54 uA there.

6 Error-and-noise model
=======================

The model (``papwin/model.py``) takes its parameters from block runs at the
corner and mismatch sample of the sign-off run (``papwin/blocks.py``, plain
decks in ``benches/model/``), with integrator1 extracted. The corner sets
process and supply, and the chip is one temperature. The nominal die runs
every block whose figures move with temperature at -40, -15, 27, 65 and
85 C chip temperature: integrator1's input impedance in both chopper states,
its leak under chopping, integrator2's gain, proportional path and leak, the
drive, trigger, chopper and comparator delays, the non-overlap, the driver
and the bias, and the merged chopper's on-resistance in each state with the
island capacitance. The model takes each figure from the quartic through the
five temperatures. A mismatch sample runs its blocks at 27 C and takes the
nominal die's change with temperature from ``papwin/chip_temperature.json``.
The bridge's admittance and output admittance are simulated at the odd
harmonics of 500 kHz up to the 99th for every trim code, with the chip at
each bridge temperature from -40 to 85 C in 5 C steps and at 27 C. A
behavioural loop integrates the loaded bridge current, demodulated at the
measured edges with the chopper's swap as a later edge (1.60), through both
leaky integrators and samples the comparator at the measured trigger phase,
with the loop of each temperature. Its 2500-period sinc2 mean from reset
gives the transfer. The trim code is production's, chosen from the bridge
phase at 27 C.

A seventh-order polynomial from mean to temperature and the constants of the
single-point trim are fitted on a batch of 45 model runs that the sign-off
does not judge (1.61, ``make transfer``). A two-point trim at -15 and 65 C,
or one reading at 27 C (1.62), then gives the error.

The table gives the model's figures from the ``signoff run`` of
``signoff/papwin.toml`` in a ``.ci/run`` on a clean clone of commit 0965870
(nominal and 8 mismatch samples at each corner, extracted core), which
failed only on the planted fault ``bridge_rppd`` (1.57). An earlier run
(``signoff sim ... model --corner tt,ss_cold,ff_hot --samples 8``) gave no
figures for sample 8 at ff_hot, whose noise run found its island 10.2 mV off
vcmi (1.64).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Resolution
     - Error after two-point trim
     - Error after single-point trim
     - Error before trim
   * - tt
     - 1
     - 0.806 to 0.822 mK
     - at most 0.0094 C
     - 0.156 to 0.171 C
     - 0.6 to 1.9 C
   * - ss_cold
     - 0
     - 0.966 to 0.980 mK
     - at most 0.022 C
     - 0.121 to 0.255 C
     - 37.5 to 39.9 C
   * - ff_hot
     - 3
     - 0.668 to 0.689 mK
     - at most 0.023 C
     - 0.344 to 0.388 C
     - 16.7 to 17.5 C

The error before trim is large away from tt because the bridge's RC product
moves with the process. The two-point trim takes out offset and gain, and
what is left is the difference in curvature. With the blocks at the chip
temperature the typical error after the two-point trim is 0.0083 C, no
longer the fit's own residual (0.0003 C when the polynomial was fitted on
that run). The table ``chip_temperature_effect_c`` of the tt run gives how
far each block group's change with chip temperature moves that error: the
merged chopper's on-resistance 0.080 C, the input impedance 0.037 C, the
chopper clocks and edges 0.002 C each, and the leaks and integrator2 below
0.001 C.

The single-point trim misses its 0.2 C at ss_cold and ff_hot. At the same
trimmed RC position, dies of the ss and ff corners differ by up to 0.3 K in
offset and 0.8% in gain, because the loop's delays, the chopper's swap and
the input impedance move the phase with the transistor corner, and one
reading at 27 C cannot tell that from the RC position. Three shapes of the
correction were tried: a straight line in the trimmed position left 0.23 C
on ideal bridges over the RC spread alone; parabolas for offset and gain
(committed) leave 0.64 C over the batch itself and the figures above; an
offset and gain of their own for each code brought the batch's worst only
from 0.74 to 0.62 C. The row stays open.

The kit gives rsil one TC at every corner and sample, so neither trim sees
the spread of real silicon. With the bridge resistors' TC1 raised by
100 ppm/K the tt die's error after the two-point trim grows by 0.015 C and
after the single-point trim by 2.14 C; TC2 raised by 0.1 ppm/K2 adds 0.085 C
and 0.144 C (the tt run above, bridge resistors at remapped temperatures).

The resolution at tt in the same run, 0.817 mK, splits into the bridge
resistors' thermal noise (0.648 mK), integrator1's sources ahead of the
output chopper (0.455 mK), those after it, referred through the loop
(0.011 mK), quantization (0.195 mK, the spread of the 2500-period mean over
64 starting states of the running loop) and the resistors' 1/f noise
(0.056 mK, an estimate from the kit's flicker parameters and the drive
current, since .noise leaves it out). With the harmonic sum cut at the 49th,
99th, 199th, 599th and 2185th harmonic it reads 0.784, 0.796, 0.805, 0.811
and 0.817 mK. At the decimator's lengths of 625, 1250, 2500 and 5000 periods
it is 3.04, 1.23, 0.817 and 0.563 mK. The noise figures are estimates from
.noise densities of a static chopper state at 27 C, weighted by the share of
each harmonic that reaches C1 as charge, and checked against a time-domain
run of the behavioural loop with seeded noise (``tests/test_noise.py``, and a
ratio of 1.005 in the tt run).

``agreement`` runs the transistor converter at tt as ``convert`` does and the
behavioural loop over the same 32 periods from reset, with its blocks at
27 C. The largest difference of the sinc2 means at -40, 27 and 85 C was
0.0147 against 0.03 with the chopper's swap in the model, 0.0074 without it
and 0.0110 with it reversed (``signoff sim signoff/papwin.toml agreement
--corner tt``, extracted core, before the noise deck and the batch fit were
added, which the agreement does not use). The bitstreams differ in a few
decisions.

The planted fault ``bridge_rppd`` draws the bridge resistors in rppd with the
same resistance. With its 170 ppm/K the slope of the mean falls, and the
model at tt reads 17.83 mK against the 1.5 mK limit of ``resolution`` (the
model with the bounded noise on a patched copy, ``signoff sim ... model
--corner tt``).

7 Logic and its flow
====================

The control logic drives the decimator with ``bit_clk``, a registered 500 kHz
clock that stays low until the release and rises at 180 degrees, on the edge
at which the control logic takes the bit. Only the phase counter and the
phase registers run at 8 MHz. The constraints define ``bit_clk`` as a clock
generated by division by 16 at that register's output, and no clock-gate cell
is used. ``papwin_sinc2`` weights the bits of a conversion of 625, 1250, 2500
or 5000 periods, chosen by ``length``, and its 23-bit word equals the
weighted sum that the bench computes from its own bits. The stock OpenROAD
flow places and routes ``papwin_logic`` (control logic and decimator) at the
slow and fast corners with a 5% derate (``make flow``): 560 cells, 8326 um2 of
cells on a 200 um square, setup slack 97.42 ns at slow, hold slack 0.128 ns
at fast, no violation, and 17.30 uW at 8 MHz at typ, 0.16 uW of it leakage
(the routed logic). The 15 registers at 8 MHz take 9.5 uW and their clock
tree 1.9 uW, the 63 decimator registers 2.0 uW and the tree of ``bit_clk``
0.4 uW.
