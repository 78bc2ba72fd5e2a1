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
     - The model step, with a pytest case of a known demodulated noise.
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
     - The flow step.
   * - DR12
     - A single drive input cannot carry the logic's drvp and drvn, and a
       series arm in the order drive, C, R swings its middle node from -0.8
       to 1.3 V.
     - degrades margin
     - The top takes drvp and drvn. Each series arm runs drive, R, C, X.
     - ``convert`` with the bridge at -40 C at the five corners.
