# Output common mode in hold

The settle testbench prints ocm_mv, the distance of the output common mode 40 ns into an ordinary hold from its level at the end of a long hold of the same sign, and the project's output_cm_settling row limits it to 10 mV. With the repaired cells it reads 14.15 mV at tt, 9.51 mV at slow_hot, 8.89 mV at slow_cold and 11.37 mV at fast_cold (`signoff sim signoff/sylhold.toml settle --corner tt,slow_hot --samples 0` and `--corner slow_cold,fast_cold`, schematic), so the row is missed at tt and fast_cold. With the core extracted from its layout the whole sign-off run (`signoff run signoff/sylhold.toml`) reads 15.38 mV at tt and 13.02 mV at fast_cold.

## Cause

A hand run of the tt settle deck, with the common modes of the outputs and summing nodes, cm1 and cm2 written out, shows the chain. The summing nodes jump about 0.1 V at the start of hold and then drift down by 20 mV over the next 300 ns (0.650 to 0.629 V). The FVF nodes follow them (0.327 to 0.308 V), the pair current and with it the first-stage common mode shift, and cm1 rises by 15 mV as the first-stage loop answers with its low gain. The second-stage NMOS current changes, cm2 falls by 15 mV to match it, and the output common mode, tied to cm2 through the refresh capacitors, falls by 25 mV. The switched-capacitor loop itself follows cm2 at once. The slow part is the first-stage common-mode loop, which passes the summing-node drift to the output.

## Attempts

Each is a sign-off simulation of settle at tt on a copy of the cells (`signoff sim signoff/sylhold.toml settle --corner tt --samples 0`, schematic).

| Name | Change | ocm_mv at tt | Other figures |
|---|---|---|---|
| base | none | 14.15 | settle 15.4 ns |
| o1 | cm1 and cmx diodes 4.8 to 1.6 um, for more first-stage loop gain | 96.8 | finals short of full scale, cm1 too low |
| o3 | trim devices of the first-stage loads 7 to 14 um | 21.0 | output common mode 0.48 to 0.51 V |
| o4 | first-stage sense tails 3 to 6 um | 39.4 | output common mode 0.42 to 0.48 V |

Every change to the first-stage loop moved the operating levels of both stages, because cm1 also sets the trim current and through it the second stage. A repair needs a first-stage common-mode loop with more gain at unchanged levels, or a summing-node common mode held in hold, and that changes the core's topology. The row stays open with its figure.
