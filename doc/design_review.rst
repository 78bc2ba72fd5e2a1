==========================
papwin design review
==========================

1 Result
========

The plan was reviewed before circuit work by reviewers who had only the
specification, the plan, the locked limits and the published design. They
worked concrete cases through it by reading and short calculations, without
circuit simulation. Each fault below was shown with its failing case, and the
plan was fixed. No limit was eased.

The table gives each fault, its severity, the fix and the test or run that
covers it. Where the covering run does not exist yet, the step that brings it
is named, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - One merged chopper between the opamp inputs and C1, with the far
       plates of C1 on the follower outputs, crosses the feedback at one end
       only. In one chopper state the loop gain is positive and the outputs
       rail within about 0.2 us of each dem edge.
     - blocks every function row
     - An output chopper on the same ck and ckb sits between the gm stage and
       the followers, so the loop holds two choppers and one sign.
       integrator2 and C1 take the demodulated follower outputs.
     - ``convert`` at the typical corner; ``loop`` and ``zin`` in both
       chopper states.
   * - DR2
     - With bit = 1 on the 67.5-degree reference the mean falls as the bridge
       warms (0.753, 0.530, 0.379 at -40, 27, 85 C), so the rise row fails.
     - blocks the rise rows
     - bit = 1 selects 112.5 degrees. The comparator sense is chosen for
       negative feedback.
     - The logic bench checks the dem edge that follows each bit value, and
       the planted fault ``swapped_dem`` must fail it. A pytest case holds the
       closed-form balance (x = 0.8 gives 0.25, x = 1.2 gives 0.63).
       ``convert`` rise rows.
   * - DR3
     - Over the spread of rsil and cap_cmim and -40 to 85 C, x spans 0.61 to
       1.48. Square drive and demodulation keep the mean in 0.1 to 0.9 only
       for x from 0.70 to 1.61, so a fast die with a cold bridge overloads.
     - blocks the mean rows
     - A 2-bit capacitor trim, 5.6 pF plus 0.8 pF a step, nominal code 1,
       set from a 27 C reading of the bridge phase.
     - ``convert`` prints ``trim_code`` and the three means at the five
       corners. At ss the lowest code leaves the 27 C mean at 0.60 to 0.63,
       inside the rows.
   * - DR4
     - zin, loop and any operating point of integrator1 outside reset have no
       DC path at the inputs. Gate current lifts them and starves the tail.
       Holding them with the reset switches makes zin pass by construction.
     - verification gap
     - Bench-only DC paths open at 500 kHz. A bench prints nothing unless the
       input common mode is within 10 mV of vcmi and the output near zero.
     - Operating-point guards in ``zin`` and ``loop``.
   * - DR5
     - Start-up and wake-up timed against the run's own end value pass when
       nothing starts. A release at 8 us comes before a bias that the
       10 us row allows.
     - verification gap
     - Targets known before the run, runs of twice the limit, no figure when
       the end value misses. Release at 12 us (96 clocks).
     - ``startup`` and ``wakeup``; a pytest case of the settling measure that
       returns nothing when the end misses; the planted fault
       ``startup_kick_on_ngate``, which must fail ``bias_startup``.
   * - DR6
     - Slow and fast corners at one temperature each never reach the lowest
       and highest bias current.
     - verification gap
     - Five corners: tt, ss_cold, ss_hot, ff_cold, ff_hot.
     - The locked limits file; every row at every corner.
   * - DR7
     - The input island of integrator1 leaks through gate tunnelling and
       junctions, and no bench is longer than 76 us.
     - degrades margin
     - Input-pair gate area below about 65 um2; drift budget 10 mV.
     - The project row ``island_drift`` at ff_hot, from ``drift``.
   * - DR8
     - One ``convert`` run of 300 us would take 35 minutes or more.
     - blocks CI
     - The trim code comes from an AC run, not a transient. The three bridge
       temperatures run side by side, each on one thread.
     - The timed first run, recorded in the design notes.
   * - DR9
     - The resolution budget took the published equation (4), which quarters
       the demodulated noise, and left out square-wave folding, sinc2
       weighting and quantization.
     - degrades margin (stretch)
     - Budget corrected to 0.72 mK, the opamp's share held at 0.25 mK.
     - The model's resolution estimate, 0.887 mK at tt (``model``, section 6
       of the design notes), with the bridge's share about 0.67 mK and the
       opamp's about 0.56 mK, and pytest cases of the folded white noise and of the sinc2
       variance in ``tests/test_model.py``.
   * - DR10
     - With C1 = 50 pF the follower swings ±0.15 V and devices leave
       saturation at ss_cold, while an operating-point headroom bench passes.
     - blocks headroom
     - C1 about 100 pF a side, Rff C2 at least three periods, followers in
       weak inversion, integrator2 output at 0.75 V. Headroom is the least
       vds - vdsat over the conversion.
     - ``convert`` prints ``margin_mv``, the least vds - vdsat over the
       conversion, judged at ss_cold.
   * - DR11
     - The logic runs in the co-simulator and draws no current in ngspice, so
       ``idd_ua`` leaves it out.
     - verification gap
     - The budget carries 10 uA for the logic. The datasheet adds the flow's
       power report and says which is which.
     - ``flow`` prints the routed logic's power at 8 MHz (17.30 uW at typ,
       with the decimator on its 500 kHz clock), which ``make datasheet``
       adds to ``convert.idd_ua``. The first routed logic took 49.15 uW, and
       the budget is now 15 uA (DR31).
   * - DR12
     - A single drive input cannot carry the logic's drvp and drvn, and a
       series arm in the order drive, C, R swings its middle node from -0.8
       to 1.3 V.
     - degrades margin
     - The top takes drvp and drvn. Each series arm runs drive, R, C, X.
     - ``convert`` with the bridge at -40 C at the five corners.

2 Review of the first cut
=========================

The first cut, every block on schematics at the five corners, was read with
its netlists, a 50 us waveform of the converter at the typical corner and the
sign-off table. The changed plan was then checked by hand calculation and
small discrete models. Each fault below was shown with numbers, and the plan
was fixed. No limit was eased.

The table gives each fault with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR13
     - integrator1 had about 32 dB of DC gain (a leak of 1/120 a drive
       period) and integrator2 22 to 29 dB (1/25 to 1/50). Together the
       two leaks put the 2500-period sinc2 mean off by 9e-5 to 1.9e-4
       (30 to 60 mK) without noise. Either leak alone costs at most 6e-6.
     - costs inaccuracy margin
     - integrator2 at least 54 dB at every corner. The leak time constant of
       integrator1 under chopping at least 0.5 ms. The model carries both
       leaks and books the static error under inaccuracy.
     - ``loop`` prints ``a1_db`` and ``a2_db``, with the row
       ``integrator2_gain``. ``leak`` prints ``tau1_us``, with the row
       ``integrator1_leak``. The model carries both leaks in its
       behavioural loop, and the row ``inaccuracy`` judges the trimmed error
       at tt, ss_cold and ff_hot with 8 samples each.
   * - DR14
     - The 1 pF hold capacitors on the chopped gm-stage outputs of
       integrator1 load each output like a switched-capacitor resistor of
       1/(4 f C) = 500 kohm and cap its gain near 40 dB. A static loop bench
       cannot see it.
     - blocks any gain raise of integrator1
     - The hold capacitors leave the chopped nodes.
     - ``leak``, a transient with both choppers at 500 kHz, at every corner.
   * - DR15
     - The input impedance of integrator1 is set by the opamp's loop gain
       at 500 kHz, 1.2 to 3.2 kohm, not by C1. Extraction adds island
       capacitance.
     - costs margin
     - Judged on the extracted core, with mismatch samples at the lowest and
       the highest bias current.
     - ``zin`` at every corner, and the row ``mismatch_input_impedance``
       with 8 samples at ss_cold and ff_hot.
   * - DR16
     - The transistor means sit 0.06 to 0.09 above the ideal square-wave
       balance, from input-impedance loading and drive-to-chopper delay. A
       model of ideal R and C misses the 0.03 agreement.
     - blocks the model's agreement
     - The model takes the simulated bridge admittance at each odd
       harmonic, the complex input impedance, the measured delays, both
       leaks and the comparator delay.
     - ``agreement`` at tt, 0.0074 against 0.03 (design notes, section 6),
       and the pytest cases of the harmonic sum against the closed form in
       ``tests/test_model.py``.
   * - DR17
     - At ss_cold and ss_hot the trim already picks code 0, the lowest.
       Slow passives against fast transistors, or mismatch, push further.
     - costs margin on the highest mean
     - Crossings of passives against transistors and mismatch samples of
       ``convert``. The trim range moves down if a case fails.
     - ``make corners``: ``convert`` at ss_cold_fastrc (code 3) and
       ff_cold_slowrc (code 0) meets every row with means of 0.305 to
       0.776, and 5 samples at ss_hot and ff_cold give 0.265 to 0.801
       (design notes, section 5), so the trim range stays. The rows
       ``mismatch_mean_low``, ``mismatch_mean_high`` and ``mismatch_rise``
       with 3 samples at tt in CI.
   * - DR18
     - The saturation-margin check leaves triode devices out by their gate
       nets (cmtp, cmtn, cmtr). If extraction renames those nets, six triode
       devices enter the check at about -0.25 V.
     - blocks headroom after extraction
     - The layout labels those nets on metal in the top cell. ``convert``
       fails when the number of devices it leaves out differs between the
       schematic and the extracted netlist.
     - ``convert`` at ss_cold on the extracted core.
   * - DR19
     - The vcmi buffer is a feedback amplifier twice over (the flipped
       voltage follower and the source assist), and no bench showed its
       stability at the corners.
     - verification gap
     - A bench that steps the load of vcmi both ways, at rest and with the
       input island in reset, at every corner. Its first run found an
       equivalent phase margin of 50 degrees at ff_cold, which was mended
       (design notes, section 1.28).
     - ``vcmi``, with the row ``vcmi_phase_margin`` (at least 55 degrees).

3 Review of the signed-off design
=================================

The signed-off design (integrator1 drawn and extracted, the model, the
decimator and its flow) was read with its netlists, benches, model and block
runs, a whole-converter waveform at the typical corner and the sign-off
tables, and single benches were rerun to settle each point. Each fault below
was shown with numbers. No limit was eased.

The table gives each fault with the test or run that covers it. A fault whose
repair is not built yet names the open item in ``signoff/pending`` that holds
it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR20
     - With en low the converter drew 65.9 uA at tt. In the bias block XMdoff
       held fdrain at vdd while XMtoff clamped ctail to vss, so XMcmpa
       conducted from vdd to vss. No row saw it, because ``convert``
       averages the current only after the release.
     - defeats the duty-cycled operation
     - XMdoff holds fdrain at vss, so XMcmpa is off while ctail is clamped.
       Every other clamp was checked for a path through the device that it
       clamps.
     - ``off`` at every corner, with the row ``off_current`` (at most 1 uA).
   * - DR21
     - ``zin``, ``loop``, ``leak`` and ``drift`` biased integrator1 from an
       ideal 5 uA and an ideal vcmi of 0.25 V, where the bias block gives
       3.5 to 7 uA and 0.23 to 0.27 V. With the ss_hot values zin reads
       4.25 kohm, not 3.49 kohm.
     - costs margin on the input impedance, verification gap
     - Each of these benches, and each block run of the model that biases an
       integrator, instantiates the bias block and takes ib1, ib2 and vcmi
       from it.
     - ``zin``, ``loop``, ``leak`` and ``drift`` at every corner with their
       samples, and the block benches of ``make corners`` at the crossings.
   * - DR22
     - The model runs every block at the corner's temperature and sweeps
       only the bridge. The input impedance moves from 1568 to 2422 ohm
       between -40 and 85 C chip temperature, which alone leaves 0.093 C
       after the two-point trim.
     - inaccuracy figure unfounded
     - Block runs at the chip temperatures -40, -15, 27, 65 and 85 C,
       interpolated by the model.
     - The nominal model runs of ``signoff run`` at tt, ss_cold and ff_hot
       (blocks at five chip temperatures; samples take the change from
       ``papwin/chip_temperature.json``, which a nominal run checks), the
       table ``chip_temperature_effect_c`` of each nominal model.json, and
       ``tests/test_model.py`` (a zin that moves with chip temperature
       moves the error after trim).
   * - DR23
     - The seventh-order polynomial is fitted on the tt run that is then
       judged, so its error there is the fit residual. The kit gives rsil
       one TC at every corner and sample.
     - misleads a reader
     - Fit on a batch of runs that the sign-off does not judge. The
       datasheet gives the error per unit of TC1 and TC2.
     - ``make transfer`` (45 model runs, named in ``papwin/transfer.json``);
       the rows inaccuracy and inaccuracy_1pt judge the sign-off's runs, at
       RC values that the batch keeps 2.5% away from; the datasheet's
       section 7.3 gives the errors with TC1 and TC2 moved, from the model
       at tt; ``tests/test_trim.py``.
   * - DR24
     - The opamp's share of the resolution is set by where the harmonic sum
       stops, and sources after the output chopper are read as integrated
       charge.
     - resolution figure uncertain
     - Those sources referred through the loop, the sum bounded by the real
       bandwidth with its convergence printed, and a time-domain check of
       the folding.
     - ``model`` at tt prints the resolution with the harmonic sum cut at
       the 49th, 99th, 199th, 599th and 2185th harmonic (0.794 to
       0.829 mK in ``signoff sim ... model --corner tt``, extracted core);
       ``tests/test_noise.py`` runs the behavioural loop with seeded noise
       current and checks the folded prediction within 10%.
   * - DR25
     - At each dem edge the island steps by 40 to 47 mV, because the merged
       chopper's on-resistance carries the bridge current. The plan said a
       few mV.
     - costs accuracy
     - The model carries the on-resistance in each state, and ``convert``
       prints the peak island error.
     - ``convert`` prints ``island_mv`` (62.1 mV at tt, bridge at -40 C);
       the model takes the on-resistance of each state and the island
       capacitance from a block run at each chip temperature; ``agreement``
       at tt. The size of the swap's effect is an open point (design
       notes, 1.60).
   * - DR26
     - Mismatch sample 14 of ``loop`` at ss_cold gave no operating point,
       because the servo started with the outputs at 0 V and the nodeset held
       only the servo and the island.
     - verification gap
     - Every node that the servo loop passes is seeded in ``loop`` and
       ``zin``.
     - The 30 samples of ``zin`` and ``loop`` at ss_cold in ``make
       corners``.

4 Review of the plan after sign-off
===================================

The plan's changes after sign-off were checked by hand calculation, short
scripts and one operating-point run. Each fault below was shown with numbers,
and the plan was fixed. No limit was eased.

The table gives each fault with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - A voltage readout of the bridge cannot work as budgeted at 1.2 V. A
       transconductor at G near 1/R adds at least as much noise as the
       output resistor it replaces, and a linear pair needs a tail of 25 to
       45 uA.
     - the variant's premise is wrong
     - The voltage readout is not built, and the datasheet gives the
       analysis as the reason for the current readout.
     - The datasheet's section 8 (readout choice), written by
       ``make datasheet`` from ``papwin/datasheet.py``, with these
       figures; they come from the analysis, not from a simulation.
   * - DR28
     - With the DR20 path cut, the powered-down converter still drew 1.84 uA
       at ff_hot. ib1 floated 135 mV below vdd and integrator1's 1:10
       mirrors multiplied the leakage, and integrator2's PMOS gates floated
       0.1 to 0.23 V below vdd.
     - blocks the off-current row
     - The bias block holds ib1 and ib2 at vdd while en is low.
       integrator2 takes en and holds its own PMOS gates (km, cmfb, xp, xn)
       at vdd.
     - ``off`` at ff_hot, with the row ``off_current``.
   * - DR29
     - A single-point trim correlated against the raw reading jumps at every
       trim-code boundary, and a batch of corners and samples holds only
       three RC values, so the row could not fail.
     - the row cannot fail
     - Correlation against the trimmed RC position, fitted on a continuous
       RC sweep and judged at RC values outside it.
     - The row inaccuracy_1pt at tt, ss_cold and ff_hot with 8 samples, on
       RC values outside the batch; ``tests/test_trim.py`` (two dies either
       side of a code boundary, a population with a known line).
   * - DR30
     - The planned work would take CI past its 120-minute limit.
     - blocks CI
     - The variant is dropped, the chip-temperature block runs are made for
       the nominal die, ``off`` is a short plain deck, and every drawn block
       comes with a measured transient cost.
     - The README's table of CPU time for each bench from the clean-clone
       run, and ``.ci/run`` under 75 minutes on eight cores.
   * - DR31
     - The decimator's registers ran at 8 MHz although they change once a
       period, and a 500 kHz clock taken from the counter's top bit rises on
       the same edge as the bit strobe, so it is exact only if it starts with
       the release.
     - budget wrong, a first-conversion slip
     - The control logic drives bit_clk, a registered 500 kHz clock that
       stays low until the release, as a generated clock in the
       constraints. The logic budget is 15 uA.
     - ``flow`` with the row ``logic_power`` (at most 18 uW), and the
       decimator bench, which checks every length's first word after the
       release exactly.

5 Wake-up from a long power-down
================================

Runs of the converter from the power-down operating point, in place of 1 us
after the supply ramp, showed one more fault. The table gives it with the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR32
     - After a long power-down integrator2's outputs leak to vss, C2
       charges to vdd and wake-up takes 36 to 108 us.
     - blocks wake-up and means
     - Outputs held at vdd with the Miller nodes, sinks switched off.
     - ``resume`` at every corner.
