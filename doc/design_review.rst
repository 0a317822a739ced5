===================================
sylhold design review findings
===================================

1. Plan review
==============

The plan was reviewed before design by reviewers who had no part in it and
were given only the specification and the plan. They worked concrete cases by
hand at the worst corners and ran no simulation. The table below lists the
faults they could show, the fix taken into the design and the run that covers
each one. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At slow_cold a full-scale hold start pulls one summing node down by up
       to 0.24 V. An FVF node placed at 0.2 V follows it to ground, the shunt
       enters triode, its gate runs to the rail and the load tap pushes 8 to
       16 times its quiescent current.
     - high
     - FVF nodes centred near 0.4 V with long-channel followers and pair
       devices, shunt gates clamped to about three times the quiescent tap
       current, recovery within 3 ns. Settling is budgeted at slow_cold too.
     - fvf bench (least shunt drain-source voltage, recovery time), settling
       row at every corner, settling_yield at slow_cold
   * - 2
     - With the body effect at mid-rail an input transmission gate is 2.4 to
       2.9 times more resistive than at the ends of its range. Sized for
       400 ohm the spread gives a tracking HD3 of -60 to -64 dB at 1.9 MHz.
     - high
     - Input gates at most 120 ohm at mid-rail with at most 60 ohm of
       even-order spread at every corner, sized from a sweep at slow_cold.
       Their gate load is budgeted in the phase drivers.
     - switch sweep (``make sweep``), sfdr row once the model is built
   * - 3
     - At slow_cold minimum-length switches conduct nothing from about 0.45 to
       0.64 V, which holds the flip switches, the output short, the CMFB
       switches and the next stage's gate.
     - high
     - Every mid-rail switch has a level and a budget and takes its gate
       length from the slow_cold threshold sweep. The next stage in the
       testbenches copies the input gate.
     - function, startup and loop rows at slow_cold, switch sweep
   * - 4
     - The noise budget counted only kT/C and the first stage. The second
       stage and the nulling resistors raise the total to about 229 uV
       against the 200 uV limit.
     - high
     - Cs = 1.6 pF, Cc = 2.4 pF and larger stage transconductances, for an
       estimate of 181 uV. The noise bench integrates from 1 kHz with
       flicker noise and prints each group's share.
     - noise row at every corner
   * - 5
     - An AC bench that closes the loop at DC through an inductor biases the
       summing nodes at the output common mode, far below vcmi, and the FVF
       cells collapse. Pinning cm2 opens the output common-mode loop.
     - high
     - DC gain is taken from long holds of the real circuit. AC benches pin
       the summing nodes and cm2 at levels taken from a transient of the same
       bench and fail when the operating point is more than 10 mV away.
     - gain bench, operating-point check of loop, cmloop, fvf and noise
   * - 6
     - Shorting only the outputs in track leaves the Miller nodes holding the
       previous sample, so a step between opposite full-scale samples grows
       to 0.39 V per side, and an open-loop first stage rails on its offset.
     - medium
     - A long-channel equalizer shorts the first-stage outputs in track and
       is released on the same edge as the output short.
     - settle bench with samples alternating in sign, settling_yield
   * - 7
     - The FVF loop was checked only at its quiescent point. With its pair
       transistor off, the cell on the rising side loses about 17 degrees.
     - medium
     - The fvf bench takes the worst margin of three points (quiescent, pair
       off, pair boosted), and the cell is sized for 65 degrees at rest.
     - fvf_phase_margin row at every corner
   * - 8
     - A settle run with 20 periods of warm-up takes about 190 s, so 40
       mismatch samples alone need 16 minutes on 8 cores.
     - medium
     - Transients start from initial conditions at the nominal levels of the
       slow nodes, so three periods of warm-up serve, and the settle bench
       stays within eight periods.
     - CI run time printed by the CI script
