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

2. Second review of the plan
============================

A second reading of the plan and the specification, with no simulation,
raised four more cases. Each was then run on the shortest testbench that
shows it. The table below gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 4 34 10 30 22

   * - No.
     - Case
     - Outcome
     - Action
     - Covered by
   * - 1
     - A mismatch sample whose pair or FVF cell has collapsed holds a stuck or
       clipped output. Compared only with its own long-hold value, it leaves
       the 1 mV band early and counts as settled.
     - fixed
     - The settle bench takes a long-hold final value for each sign. Unless
       the two span 1.0 V within 3 mV, settle_ok is 0 and settle_ns is the
       whole hold. Offset cancels in the difference.
     - settling, settling_yield
   * - 2
     - The next stage's conducting gate was left out of the 2 pF output load.
       At the 15 pF of gate capacitance first budgeted it would add 7.5 pF per
       output and push the second pole below the crossover.
     - already handled
     - Every testbench loads the outputs with the input gate's own design and
       0.5 pF. That gate needs about 106 um2 of gate area and shows 0.65 to
       1.16 pF when on (switch sweep), so the 7.5 pF of the case does not
       arise. The loop, settling and noise rows are measured with it.
     - phase_margin, settling, noise
   * - 3
     - The FVF window is narrowest with fast transistors at 85 C, where no
       locked corner lies, and a 50 mV input common-mode error shifts the
       FVF nodes throughout hold.
     - held, still open (listed)
     - Three rows of the project's configuration run ff at 85 C and 1.08 V:
       the fvf margin, the DC gain, and settling at both input common-mode
       limits. The fvf margin holds at 81 degrees. The gain reads 65.8 dB,
       and with the input common mode 50 mV low the pair keeps only 89 mV of
       drain-source voltage, so the held output falls 5.7 mV short of full
       scale. Thirteen attempts are recorded, none without a loss at a locked
       corner, and both rows stand in the open items.
     - fvf_phase_margin_fast_hot_low, dc_gain_fast_hot_low,
       settling_fast_hot_low
   * - 4
     - Nothing showed the stability of the switched-capacitor output
       common-mode loop, which closes through cm2, the PMOS sources and the
       outputs.
     - fixed
     - The cmloop bench also breaks the loop at cm2 in hold, with the
       first-stage loop closed and real loads, and reports the worse margin.
     - cm_phase_margin
