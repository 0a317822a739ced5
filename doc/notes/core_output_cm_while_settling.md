# Output common mode while the output settles

The settle testbench prints cm_excursion_mv, the largest distance of the output common mode from vocm between the time the differential output first comes within 10 mV of its final value and the end of each full-scale hold. The project row cm_excursion holds it at most 15 mV at every corner. The rows output_cm_settling and ocm_level read the common mode at 40 ns only, and they were met while the common mode still moved 120 mV inside each hold.

## 1 Cause

The settle testbench with the nodes of both common-mode loops saved (a copy of the deck kept under build/, extracted core, tt) shows three disturbances of the output common mode in each full-scale hold.

- At the end of each hold the next stage's input gate turns off 0.2 ns after the clock edge and pulls both outputs down (0.22 V at fast_cold with the present gate). The refresh capacitors are still beside the sensing capacitors when that happens and leave cmsense at p2's fall, so cmsense keeps a charge error through the track phase. The loop restores cmsense to its reference, which leaves the output common mode 25 to 55 mV below vocm in track (55 mV at fast_cold).
- At the start of hold the next stage's gate turns on and lifts the outputs by about 0.1 V, and the flip then connects bottom plates that the input gate's turn-off charge has pulled 0.25 V below the input common mode. The output common mode dips 45 to 60 mV in the first 2 ns.
- While the output slews, the second-stage NMOS currents sum to more than their quiescent value (square law on the split first-stage outputs), and the output loop pulls cm2 down to follow. When slewing ends the extra PMOS current lifts the output common mode 30 to 40 mV, 7 to 10 ns into the hold.

The last hump decays with the output loop's time constant of 2 to 3 ns. At tt the differential output is within 10 mV at about 14 ns, after the hump. At fast_cold it is within 10 mV at 9.5 ns, in the hump's decay.

## 2 Fix

The output loop was made faster and its sensing node was made small in the drawing.

- The error amplifier runs at 80 uA with its pair and loads twice as wide, which moves the loop's crossing from 35 to about 60 MHz at tt (cmloop testbench, schematic core). Its margin falls from 60.8 to 50.3 degrees at tt and 47.5 degrees at fast_cold, against 45 degrees.
- In the drawing the error amplifier's pair and tail sit in a band of their own beside the loop's capacitors, and cmsense, cm1 and cm2 reach their pins on risers beside their devices instead of trunks at the side of the core. The extracted cmsense net fell from 296 fF to 40 fF of wire, cm2 from 230 to 68 fF and cm1 from 167 to 33 fF. The sensing capacitors are about 100 fF each, so the side trunk had cut the sensed fraction of the output common mode by more than half.

The error amplifier's headroom is mended in the same cell (design note on the error amplifier at vsense).

## 3 Attempts

Attempts c1 to c18 are settle runs on a copy of the cells, schematic core, made with `signoff sim` on a configuration of the copy, at tt and fast_cold, before the new input gate and power-down were merged. cm2 PM is the output loop's margin from the cmloop testbench on the same copy. The figures are cm_excursion_mv in mV.

| Name | Change | tt | fast_cold | cm2 PM tt / fast_cold (deg) |
|---|---|---|---|---|
| c0 | none | 20.9 | 45.6 | 60.8 / not run |
| c1 | error amplifier 80 uA, pair and loads twice as wide | 10.9 | 26.0 | 55.2 / 53.1 |
| c2 | error amplifier 120 uA | 12.8 | 18.6 | 48.2 / 46.9 |
| c3 | error amplifier 160 uA | 17.3 | not run | 42.5 / not run |
| c4 | c3 with transfer switches four times wider | 22.9 | 36.8 | 52.7 / 51.1 |
| c5 | c2 with transfer switches four times wider | 18.9 | 35.4 | 56.6 / 54.4 |
| c6 | c1, a common-mode tap on both FVF shunts feeding both loads, bias copy subtracted, trim halved | 13.0 | 14.8 | not run |
| c7 | c6 with the trim kept | 2.7 | 7.1 | not run |
| c8 | c7 with the trim reduced to center the first-stage loop | 7.6 | 9.6 | not run |
| c9 | class-AB loads (tap ratio 0.85, bias copy subtracted), trim 1.8 um, Cc 52 um | 5.9 | 7.9 | not run |
| c10 | c9 with tap ratio 0.7, trim 3.5 um, Cc 43 um | 36.2 | 51.3 | not run |
| c11 | c10 with Cc 47 um | 8.4 | 10.4 | not run |
| c12 | c1 with 0.2 pF from p1b onto each bottom plate | 16.7 | 33.5 | not run |
| c13 | c1 with 0.3 pF from p1b onto each bottom plate | 20.2 | 37.1 | not run |
| c14 | c1 with the output load as two grounded capacitors of the same differential value | 17.2 | 37.7 | 46.9 / 45.2 |
| c15 | c1 with the refresh capacitors halved | 7.5 | 28.7 | 59.2 / 56.6 |
| c16 | c1 with the sensing capacitors doubled | 11.7 | 19.9 | 56.7 / 53.8 |
| c17 | c15 and c16 | 41.3 | 40.2 | 59.7 / 56.6 |
| c18 | c1 with the cmsense-side switches at 0.13 um | 10.1 | 24.1 | not run |

c7 reads well only because its first-stage loop ran out of trim: the first-stage common mode sat 44 mV high and the second stage carried 470 uA instead of 300 uA. c8 centred it at tt, but the tap's diode starved at slow_cold, where the pair carries less current than the bias copy assumes, and the excursion there rose to 36.9 mV. c9 and c11 settle 5 to 10 ns later, and their figure is lower mainly because the differential output reaches 10 mV later, after the hump has decayed. In c17 the refresh was too weak to hold the level, which sat 40 mV off. Two more runs were made to find the size of the kicks and are not designs: with the next stage's gate as an ideal switch c1 read 9.7 mV at fast_cold, and with the input gates a quarter of their size 7.2 and 13.9 mV.

Attempts x0 to x5 are on the merged cells (input gate of 480/0.25 um in 10 um fingers, power-down, c1, vsense and the 9 um nulling resistors), extracted core, each from `signoff sim` with the settle testbench on a copy of the project. The figures are cm_excursion_mv in mV.

| Name | Change | tt | slow_cold | slow_hot | fast_cold | ff, 85 C, 1.08 V, centre -50 / +50 mV |
|---|---|---|---|---|---|---|
| x0 | none (c1 in the merged cells) | 17.1 | 7.4 | 2.4 | 44.6 | 16.1 / 11.2 |
| x1 | error amplifier beside the capacitors, cmsense on a riser | 5.5 | 5.4 | 3.3 | 31.9 | 10.2, centre only |
| x2 | x1 with cm1 and cm2 on risers as well | 4.0 | not run | not run | 27.3 | not run |
| x3 | x2 with the cmsense-side switches PMOS only, each with a half-size dummy | 28.1 | not run | not run | 45.5 | not run |
| x4 | x2 with the end of hold held back 0.85 to 2.5 ns after the clock's fall | 32.4 | 6.3 | 10.3 | 58.5 | not run |
| x5 | x2 with the sensing capacitors 11.3 um | 14.3 | not run | not run | 21.5 | not run |

x2 is kept. In x3 the dummies turned the track-phase offset from -55 mV to +15 and +28 mV and left ocm_level at 15.0 mV. In x4 the refresh capacitors left cmsense while the outputs were still recovering from the next stage's kick, which turned the offset to +66 mV. x5 gained at fast_cold and lost at tt, and left ocm_level at 14.1 and 14.5 mV against 15 mV.

## 4 Result and what stays open

The sign-off figures of the kept circuit are in the README and the datasheet. cm_excursion is met at tt, slow_cold, slow_hot and at ff, 85 C, 1.08 V, and missed at fast_cold, where it is listed in signoff/pending with its figure. What remains there is the track-phase offset that the next stage's kick leaves through the refresh switches, and the hump after slewing, both largest at 1.32 V. The rows output_cm_settling, ocm_level, cm_phase_margin and fvf_phase_margin stay met.

### Under mismatch

Two records over 40 fixed-seed samples read the excursion and the level 40 ns into the hold, with the core extracted. At slow_cold (`doc/mismatch_slow_cold.md`, from the sign-off's settling_yield run) the excursion is at worst 8.12 mV with a mean plus 3 sigma of 8.85 mV, and ocm_level at worst 8.12 mV with 9.52 mV; both are met. At ff, 85 C, 1.08 V (`doc/mismatch_fast_hot_low.md`, `make mismatch`) the excursion is at worst 16.21 mV with a mean plus 3 sigma of 20.74 mV, two samples over 15 mV, and ocm_level at worst 9.43 mV with 12.09 mV, met. The excursion under mismatch at that point stands in signoff/pending as cm_excursion_mismatch, beside the fast_cold miss of the cm_excursion row.

