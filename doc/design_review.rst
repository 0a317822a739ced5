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
       The fvf testbench reads a recovery of 10.8 to 19.4 ns over the four
       corners (schematic). It equals the slewing interval, which the
       settling row counts whole, so the recovery part of the fix is not
       met and stands in the open items with that reason (finding 29).
       Settling meets its row.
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
     - switch sweep (``make sweep``), which judges the gate about each input
       centre, and the sfdr, sfdr_cm_low and sfdr_cm_high rows at every
       corner, whose model bench prints the gate's mid-rail resistance and
       its largest over each input span (finding 17)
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
     - fixed after fifteen attempts
     - Three rows of the project's configuration run ff and tt at 85 C and
       1.08 V: the fvf margin, the DC gain, and settling at both input
       common-mode limits. The design note on that crossing records twelve
       lettered attempts, then the headroom and pair repairs as the
       thirteenth and fourteenth. The fifteenth, the output common-mode loop
       closed on vocm (finding 16), met both missed rows: at ff the gain
       reads 66.78 dB and the long-hold finals span 1.0 V within 2.50 mV
       with the input common mode 50 mV low (extracted core).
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

3. Review of the landed circuit
===============================

The whole track-and-hold was reviewed again once it met every locked row on
the schematic, by reading its netlists and decks and running its testbenches
and a few extra decks. The table below gives each finding with its failing
case, the fix taken and the run that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - At slow_hot the gain testbench stopped at 0.4 V of held output. With
       -0.5 V held as well the segment from -0.5 to -0.4 V read 61.7 dB, and
       the three-high second-stage NMOS stack left triode no room at the low
       output.
     - high
     - The gain testbench holds -0.5, -0.4, 0, +0.4 and +0.5 V and prints the
       least segment gain. The second-stage stacks are two high, their
       replicas follow, and the follower replica's diode lowers the FVF
       nodes to give the pair's top device margin. The least figure over the
       four corners is now 67.16 dB at slow_hot, and the core's own row reads
       67.08 dB (extracted core). The lower FVF nodes cost FVF margin, which
       fell from 63.8 to 47.3 degrees at slow_cold against 45 (schematic).
       The attempts are in the design note on full-scale headroom.
     - dc_gain at every corner (gain testbench), the core's own dc_gain row
       (coregain testbench, extracted core)
   * - 10
     - The noise testbench built its feedback factor (0.72) from part of the
       gate capacitance, while the loop probes read 0.49, so the true total
       was near 192 uV.
     - high
     - The noise testbench measures beta itself at the same operating point
       and uses that figure in the sampled kT/C term. The total reads 172.5
       to 194.7 uV over the four corners (extracted core).
     - noise at every corner
   * - 11
     - The feedback factor was 0.43 to 0.49 against the plan's 0.75, because
       the pair's gate charge counts about twice against Cs.
     - medium
     - The pair stack was shortened from 2.25 to 1.6 um in all, which raises
       beta to 0.46 to 0.57 (extracted core). A shorter or narrower stack
       loses the dc_gain row, so the plan's 0.75 is not reached (design note
       on the feedback factor). The loop testbench prints beta.
     - loop testbench (beta) at every corner
   * - 12
     - The loop, noise, cmloop and fvf testbenches each carried their own
       copy of the top level, so a change in the cells could miss them.
     - medium
     - One opened top level, generated from the top-level netlist by
       tools/open_top.py and compared with a fresh copy at sign-off, is
       included by all four.
     - loop, noise, cmloop and fvf at every corner; the rebuilt-file check
   * - 13
     - The open items said that passive and transistor corners could not be
       mixed, so those crossings were never run.
     - medium
     - A configuration of the project's own (crossings/crossings.toml) holds
       the mixed corners and is run by ``make crossings``. Its tables are in
       doc/crossings/, misses included.
     - ``make crossings``
   * - 14
     - With tt transistors at 85 C and 1.08 V and the input common mode
       50 mV low, the long-hold finals spanned 1.0 V only within 3.43 mV.
     - high
     - The headroom repair of finding 9. The crossing rows at 85 C and
       1.08 V now take the typical process as well. With tt transistors both
       common-mode offsets now meet (settling 27.8 and 29.2 ns, extracted
       core). With ff transistors and the common mode 50 mV low the finals
       span 1.0 V within 3.15 mV against 3 mV, and that row stays open.
     - settling_fast_hot_low, dc_gain_fast_hot_low,
       fvf_phase_margin_fast_hot_low at ff and tt
   * - 15
     - At tt transistors with wcs passives the loop testbench stopped with
       "timestep too small" at the bias node pd and printed no margin.
     - medium
     - The pin inductors stood over thirty decades above the pin conductance
       in the transient. They now start at 1 nH and are raised to 1 GH after
       it (design note on the loop bench stall at the bias node pd). With
       the core extracted, the pinned hold point also needed start guesses
       and a servo on cm2 at slow_cold (design note on the pinned hold
       point).
     - loop at the tt_wcs crossing (``make crossings``)

The review's lesser observations are listed in the same way. Only the first
asked for a change.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Case
     - Severity
     - Action
     - Covered by
   * - L1
     - The output common mode moved 90 to 110 mV within an ordinary hold and
       was still moving at the end, so the next stage samples a moving
       common mode.
     - medium
     - The settle testbench prints the distance 40 ns into hold from the
       long-hold level, with a project row of 10 mV. It reads 15.38 mV at tt
       and 13.02 mV at fast_cold (extracted core). Three changes to the
       first-stage loop made it worse, so the row stays open (design note on
       the output common mode in hold).
     - output_cm_settling at every corner (settle testbench)
   * - L2
     - The first-stage common-mode loop has only 15.5 dB of gain at 1 kHz at
       fast_cold.
     - low
     - None yet. Its margin is measured, and its low gain is the cause named
       in L1.
     - cm_phase_margin
   * - L3
     - Start-up needs no initial conditions.
     - none
     - None.
     - startup at every corner
   * - L4
     - 30 fF on each shunt-gate node and 50 fF on each pair-source node move
       the FVF margin at fast_cold from 59.2 to 61.4 degrees.
     - none
     - None. The fvf testbench breaks its loop inside the core, so it
       stays on the schematic with estimated wire loads.
     - fvf_phase_margin
   * - L5
     - No subcircuit carries m=, and the nulling resistors are noisy in
       .noise (67.8 uV).
     - none
     - None. The noise testbench counts them.
     - noise

4. Review of the model
======================

The model changes the plan, because its hold loop takes the loop gain as
measured instead of a two-pole loop from the phase margin. It was reviewed
by a reader with no part in it, given the specification, the plan's model
section and the change. The reviewer read the model, the extraction, the
command benches and the SFDR measurement, reran the model in Icarus on the
stored parameters and ran short ngspice decks of their own, but not the
sign-off. The table below gives each finding with its failing case, the fix
taken and the run that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Neither command bench looked at the held level. A model whose outputs
       carry half the held value still read 77.56 dB and 2.77 ns at tt, and
       one whose loop is a hundred times too slow still read 77.55 dB.
     - medium
     - The sfdr bench fails when the held tone is more than 1 % off the
       input's 0.5 V, and the agree bench fails when the model's long-hold
       finals span more than 2 mV apart from the transistors'.
     - sfdr and model_agreement at every corner, tests/test_bench.py
   * - M2
     - The agreement row cannot tell a right hold loop from a wrong one. With
       the loop's crossover a third higher it still passes at every corner,
       and with no loop modes at all it fails only at slow_hot, because the
       slew line from the swing testbench sets most of the settling time. The
       transistors themselves settle up to 4.2 ns apart between the swing
       and settle testbenches at slow_cold.
     - medium
     - None to the row, which is the specification's. The loop modes are held
       by the fit's own check against the loop testbench (crossover within
       5 %, margin within 3 degrees). The agree bench also prints tail_diff_mv,
       the largest gap between the model's and the transistors' settling
       errors from 10 ns into each hold, which gates nothing.
     - model_agreement, loop testbench figures in every parameter file
   * - M3
     - The model's sampled kT/C term was 2kT/Cs. The charge sampled on Cs
       and the summing node reaches the output through Cs alone, so the
       term is 2kT/(beta Cs), as in the noise testbench.
     - medium
     - Both kT/C terms carry 1/beta in the model and its testbench. The
       model still carries kT/C alone, so its noise stays below the noise
       row's estimate, which adds the OTA's own noise from .noise.
     - tests/test_model.py (start-up case against the stated sigma)
   * - M4
     - The model's static error came from the summing-node voltage and was a
       quarter to a third of the transistors' (long-hold finals span error
       0.25 mV in the model against 1.11 mV on the transistors at tt).
     - medium
     - The static error is taken from the held outputs of the swing
       testbench against their inputs, and the model carries it as g(vo)/beta.
     - model bench span check at every corner
   * - M5
     - A pole-zero doublet below the fit's band (0.3 MHz) is not seen by the
       fit's checks, while its slow tail would set settling.
     - low
     - None. The loop testbench shows no such doublet at the four corners,
       and only the settling and agreement rows would notice one.
     - settling, model_agreement
   * - M6
     - Under the planted input-gate fault at slow_cold the tracking table read
       a resistance that falls and rises again and a negative junction
       capacitance, because the ramp was too fast for that gate.
     - low
     - The resistance and tracked capacitance are now read at each instant
       against the plate's own level (lag over current, current over the
       plate's slope), with dwells at the ramp ends, and the extraction fails
       when the plate misses a level of the table. The fault is now a width
       slip whose gate the ramp can read (design note on the model's input-gate
       fault).
     - tests/test_extract.py, sfdr fault
   * - M7
     - The offset was read 395 ns into the run, before the output common mode
       had settled (-1.500 mV against -1.315 mV later at slow_cold).
     - low
     - The offset testbench runs ten periods and reads at 995 ns.
     - parameter files of the model bench
   * - M8
     - A comment in the loop testbench said the model takes the loop at full
       scale, which it does not.
     - low
     - The comment and its unused parameter are removed.
     - none needed
   * - M9
     - The sfdr and agree benches each run the whole extraction, about four
       of their five and a half minutes, at every corner.
     - low
     - None at first, because the command benches share no results by rule.
       Later one model bench took both rows and extracts once per corner,
       with its independent decks side by side (finding 21).
     - CI run time

5. Review of the drawn core and the model
=========================================

The track-and-hold as signed off on its extracted core, with the real-number
model, was reviewed by a reader with no part in it. The reviewer read the
netlists, the layout script, the extracted netlist, the model and the
testbenches, ran the testbenches and a few extra decks with ``signoff sim``
on the extracted core, and ran a transistor-level coherent tone of 128
samples through the whole circuit. The table below gives each finding with
its failing case, the fix taken and the run that covers it. Findings 18 and
19 belong to the drawing of every block and the transistor tones, which are
not built yet and stand in the open items. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The switched-capacitor loop set the output common mode open loop at
       vocm + (cm2 - vbcm2). At slow_cold it sat 0.470 V against vocm
       0.540 V 40 ns into the +0.5 V hold, the top device of the
       second-stage NMOS stack kept -55 mV over saturation, and a 50 mV
       gain segment read 65.57 dB at slow_hot. vocm drooped to 0.497 to
       0.524 V while clocked.
     - high
     - The sensing capacitors now drive an error amplifier that compares the
       output common mode with vocm and sets cm2, with the refresh
       capacitors cleared to vocm in track. The vocm divider is eight times
       stiffer. The settle testbench prints ocm_level_mv, held by the
       project row ocm_level (at most 15 mV), the gain testbenches hold
       seven levels to the last 50 mV, and the headroom testbench prints the
       least margin over saturation at both full-scale holds.
     - ocm_level, output_cm_settling, dc_gain and the core's dc_gain at
       every corner, dc_gain_fast_hot_low, headroom_margin (stretch),
       crossing runs
   * - 17
     - The model's SFDR fell to 61.95 dB at slow_cold with the input common
       mode 50 mV high, because the input gate's resistance peaked 0.1 V
       above mid-rail and the switch sweep judged it only about mid-rail.
     - high
     - A new input gate (finding 26) and a switch sweep that judges the
       maximum, the spread and the two-term tracking budget about each of
       the three input centres. The model bench prints the SFDR at the
       centre and 50 mV to each side from one extraction.
     - sfdr, sfdr_cm_low and sfdr_cm_high at every corner, ``make sweep``
   * - 18
     - The extracted summing nodes carried 86.3 and 108.1 fF and the
       first-stage outputs 140.1 and 161.9 fF. A transistor tone read a
       second harmonic of -70.7 dBc on the extracted core against -117 dBc
       on the schematic core.
     - high
     - Not built yet. The balanced drawing of the core and a check of the
       extracted capacitance of every differential net pair stand in the
       open items.
     - open item core_balance
   * - 19
     - The model's SFDR was 5 to 7 dB above the extracted transistors' at
       tt, because its only even-order term is the static cubic of long
       holds.
     - medium
     - Not built yet. The recorded transistor tones beside the model stand
       in the open items.
     - open item transistor_tones
   * - 20
     - The noise row had 2.7 % of margin at slow_hot, and the crossings read
       207.6 to 210.3 uV with bcs passives at 85 C. The testbench's groups
       read zero on the extracted core.
     - medium
     - Cc from 40 to 43 um square and the differential output load from
       22.5 to 27 um square (design note on the noise margin). The groups
       are matched by the devices' nets in ``tools/noise_groups.py``, which
       reads the run's netlist, so they read on the extracted core.
     - noise at every corner, crossing runs, tests/test_noise_groups.py
   * - 21
     - CI took 1770 s of its 30 minutes, and the two model benches each
       repeated the whole parameter extraction at every corner.
     - medium
     - One model bench extracts once per corner and gives the SFDR at three
       input centres and the settling agreement. The new figures come from
       runs that CI already makes (ocm_level from settle, the offset SFDR
       from the model bench), and the model bench runs its independent decks
       and tones side by side. The headroom testbench runs at the two slow
       corners only. The clean-clone CI run took 1669 s.
     - CI run time printed by the CI script
   * - 22
     - The open items cited thirteen attempts from a note that lists twelve
       lettered attempts, and the README no longer opened with a block
       diagram.
     - low
     - The counts now follow the notes' tables, and the README opens with
       the design, its block diagram and its results.
     - reading

6. Review of the revised plan
=============================

The plan's revision after the drawn core was read by one more reviewer with
no part in it, working by hand on the levels that the project records. Each
finding changed the plan, and the table below gives the fix and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - With the output common mode exactly on 0.54 V at 1.08 V the
       second-stage NMOS stack keeps about +14 mV over saturation at
       slow_cold and -24 mV at slow_hot, against the plan's +50 mV.
     - high
     - The headroom testbench reads -23.6 mV on the NMOS stack and +45.4 mV
       on the PMOS stack at slow_hot. Moving vocm trades one for the other
       almost one for one, so no level gives both 50 mV, and three recorded
       attempts on width and level did not reach it (design note on the
       second-stage headroom). vocm stays at vdd/2, where the two end gain
       segments are equal, and the 50 mV segments of the gain row are met at
       every corner. The plan's margin stands in the open items.
     - dc_gain, headroom_margin (stretch), open item headroom_full_scale
   * - 24
     - A slow trim of the vbcm2 replica moves only the level that each
       refresh restores and needs about 22 periods to settle.
     - high
     - The output loop has gain inside the hold: the error amplifier crosses
       unity near 29 to 46 MHz with 43 to 52 dB at 1 kHz, and no trim is
       used.
     - output_cm_settling, ocm_level, cm_phase_margin (output loop)
   * - 25
     - A bootstrapped input switch contradicts the specification's
       transmission gates and reaches about 2.15 V above the substrate at
       fast_cold.
     - high
     - The input gate stays a transmission gate.
     - reading of cells/sampler.spice
   * - 26
     - Widening the gate has a floor, because the 200 ohm source drives the
       capacitance spread that a wider gate adds.
     - medium
     - The gate's NMOS is 480/0.25 um in 48 fingers of 10 um, within the
       widths that the kit's model was fitted on, and its PMOS is
       160/0.2 um. The worst two-term budget is 124 ps against 160 ps, and
       the phase generator's drivers were resized for the new load (design
       note on the input gate over the shifted input range).
     - ``make sweep``, sfdr_cm_low, sfdr_cm_high, phase_delay, phase_gap,
       function, power
   * - 27
     - Drawing every block in configurations of its own does not fit in
       CI, and the phase generator's drivers cannot sit beside the switches
       of two blocks.
     - medium
     - The model rows read one command bench. Drawing the sampler, the
       phase generator and the bias block is not built yet and stands in
       the open items.
     - CI run time, open item blocks_drawn

7. Review of the circuit with the output common-mode loop
=========================================================

The circuit with the output common-mode loop, the input gate of 60 um NMOS
fingers and the noise repair was read and simulated by one reviewer with no
part in it. The table below gives each finding, the fix taken and the run
that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - The input gate's margin came from the kit model's narrow-width term at
       60 um NMOS fingers, beyond the 10 um that the model cards give as
       their valid width. With 10 um fingers the gate of that time reached
       66.54 dB at slow_cold with the input centre 50 mV high.
     - high
     - Every NMOS of the input gate, and of the next stage's gate in the
       testbenches, is drawn in 10 um fingers: 480/0.25 um in 48 fingers,
       with a PMOS of 160/0.2 um. The switch sweep prints every gate's
       finger width and fails a wider NMOS finger (design note on the input
       gate over the shifted input range).
     - ``make sweep``, sfdr, sfdr_cm_low, sfdr_cm_high
   * - 29
     - At ff, 85 C and 1.08 V a lobe of -0.79 mV lay 0.21 mV inside the 1 mV
       band 39.6 ns into the hold, and the FVF recovery read 12.4 to
       19.7 ns against the plan's 3 ns.
     - high
     - The lobe is the loop's ring after slewing, damped by the nulling
       zero. Nulling resistors of 9 um in place of 8 um leave it at about
       0.4 mV without slowing slow_hot past its margin. The settle testbench
       prints the band margin. The FVF recovery equals the slewing interval
       and is counted whole by the settling row, so it stays an open item
       with that reason (design note on the slow lobe after slewing). Over
       40 mismatch samples at that point every sample settles within 40 ns
       (worst 34.19 ns), and two keep less than 0.3 mV of band margin
       (worst 0.214 mV), listed open as band_margin_mismatch.
     - band_margin, band_margin_fast_hot_low, settling_fast_hot_low,
       ``make mismatch``
   * - 30
     - The output error amplifier's tail had 0.134 V across it at slow_cold
       against a saturation voltage of 0.161 V, and the headroom testbench
       read only the signal path.
     - medium
     - The amplifier works at vsense, 0.6 vdd, from a tap of the vocm
       divider, and the headroom testbench prints the margins of both
       common-mode loops beside the signal path (design note on the output
       error amplifier at vsense).
     - error_amp_headroom, headroom testbench
   * - 31
     - The output common mode peaked 86 to 101 mV above vocm early in each
       full-scale hold and was still 32 to 37 mV from vocm when the output
       came within 10 mV, which split the settling of the two signs of a
       step by 7.2 ns on the unbalanced core. The rows read the common mode
       at 40 ns only.
     - high
     - The error amplifier runs at twice the current, and in the drawing it
       sits beside the loop's capacitors with cmsense, cm1 and cm2 on short
       risers, which took cmsense from 296 to 40 fF of wire. The settle
       testbench prints the excursion from vocm once the output is within
       10 mV. It is met at tt, both slow corners and ff, 85 C, 1.08 V, and
       missed at fast_cold, where it stands in the open items with its
       figure and attempts (design note on the output common mode while the
       output settles).
     - cm_excursion, model_agreement, ``make yield-record``

8. Review of the plan's sections on margins, the residue stage and power-down
=============================================================================

The plan's revision on margins and its section on the residue stage and
power-down were read by one more reviewer with no part in them. Findings 32
to 34 and 36 belong to the residue stage, which is not built yet, so no run
covers them and they stand in the open items with it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Comparator thresholds set by a 4 to 1 reference pair are not at
       vref/4: at slow_cold with the input common mode 50 mV low the low
       reference device is off.
     - high
     - Thresholds in the charge domain, with a budget of 100 mV of
       systematic error plus 3 sigma. Not built yet.
     - none yet, the residue stage's subadc testbench to come
   * - 33
     - Cb would be driven by the previous sample's decision, kicking each
       summing node by up to 0.14 V with a memory of that sample.
     - high
     - Latches cleared in track, selects on only with p2 and a resolved
       decision, break before make. Not built yet.
     - none yet, the residue stage's settle testbench and logic testbench
       to come
   * - 34
     - Raising every current through iref would take the second-stage NMOS
       stack to about -96 mV of headroom at slow_hot.
     - high
     - A bias option raises the first stage's current alone. Not built yet.
     - none yet, the residue stage's settle and loop testbenches to come
   * - 35
     - Power-down by pulling the mirror gates to their rails would leave the
       generator's 10 uA flowing into iref.
     - medium
     - A transmission gate in series with iref opens in power-down, so the
       generator saturates, and the power-down current counts iref (design
       note on power-down).
     - pd_current, pd_current_fast_cold and pd_current_fast_hot (printed),
       wakeup
   * - 36
     - The residue swing and error budgets were wrongly derived, and the
       static error from 1/(A beta) cannot share the 1 mV band.
     - medium
     - Judged points within 0.5 V of input, the residue error after the gain
       fit. Not built yet.
     - none yet, the residue testbench to come

9. Transistor tones against the model
=====================================

A coherent transistor tone through the whole circuit with the extracted core
was set beside the model's SFDR by one reviewer. The table below gives the
finding, which waits for the transistor tones of the drawn blocks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - A coherent tone through the whole circuit reads 2.6 to 8.4 dB below
       the model's SFDR, and the static cubic grows late in the hold at
       slow_hot.
     - medium
     - The transistor tones are to be recorded beside the model at each
       corner. Not built yet.
     - open item transistor_tones
