# Output error amplifier at vsense

The output common-mode error amplifier compared cmsense with vocm, both at half the supply. At slow_cold its NMOS pair then sat about 0.4 V above its tail, and a tail finger had 0.134 V across it against a saturation voltage of 0.161 V, 27 mV into triode. The headroom testbench read only the signal path, so no figure showed it.

## 1 Fix

The sensing node works at vsense, a tap of the vocm divider at 0.6 vdd. The refresh capacitors are set to vocm on their output side and to vsense on their cmsense side in track, so cmsense rests on vsense while the output common mode rests on vocm, and the pair compares cmsense with vsense. The tail gains 0.1 vdd of room and the pair gives up the same, which it has to spare. The divider keeps its total length and current, its top resistor is split at vsense, and vsense has a 20 um bypass of its own. Its switches to vsense pass a level near 0.65 to 0.8 V, where the PMOS half carries them.

The headroom testbench now prints the least margin over saturation of three groups: the signal path (margin_mv), the first-stage common-mode loop (first_cm_margin_mv) and the error amplifier (error_amp_margin_mv). The project row error_amp_headroom holds the last at least 50 mV at slow_cold.

## 2 Attempts

Each is the headroom testbench at slow_cold (`signoff sim` with the scratch configuration of the project, schematic core, as the testbench builds).

| Name | vsense | Error amplifier margin (mV) | Least device |
|---|---|---|---|
| h0 | none, pair at vocm | -26.5 | tail |
| h1 | 0.58 vdd | 46.8 | tail |
| h2 | 0.6 vdd | 64.7 | tail |

h2 is kept. At slow_hot the same amplifier keeps 39.5 mV (no row there). The first-stage loop's sense pair keeps 43.8 mV at slow_cold and 28.3 mV at slow_hot, short of the plan's 50 mV. It is listed with the plan's other headroom item in signoff/pending.
