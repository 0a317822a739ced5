# Slow lobe after slewing at ff, 85 C and 1.08 V

At ff, 85 C and 1.08 V the differential output overshot by 9 mV 24 ns into the hold and then rang back to a lobe of -0.78 mV at 37 ns, inside the 1 mV band by only 0.22 mV. The settle testbench now prints band_margin_mv, 1 mV less the largest lobe after the last exit from the band, and the rows band_margin and band_margin_fast_hot_low hold it at least 0.3 mV.

## 1 Cause

The waveform of the extracted core at that point (settle testbench with its nodes saved, error amplifier at 80 uA) rings at about 38 MHz. The overshoot and the lobe are 13 ns apart and fall by a factor of 11, which is a damping ratio near 0.6. The lobe is the second half-period of the loop's own ring after the output leaves slewing, and not a separate slow tail. Three suspects were tried as the plan's revision asks:

- The FVF cells come back into regulation at 16 to 20 ns, before the overshoot peaks at 24 ns.
- The common-mode loops move the output common mode by 10 to 15 mV over the same interval. Making the output loop twice as fast moved the lobe from 0.79 mV (the figure of the review) to 0.78 mV.
- The nulling resistor moves the lobe strongly, as the table below shows. Its zero sets the damping of the ring at this corner.

## 2 Attempts

Each is `signoff sim` of the settle testbench at fast_cold with `--at temp=85 --at vdd=1.08` and at slow_hot, on a copy of the project with the change, extracted core, error amplifier at 80 uA, the old input gate.

| Name | Change | Lobe at ff, 85 C, 1.08 V (mV) | Settling there (ns) | Settling at slow_hot (ns) |
|---|---|---|---|---|
| r8 | none, Rz 2/8 um | 0.78 | 31.5 | 30.6 |
| r6 | Rz 2/6 um | 0.04 | 42.5 | not run |
| r9 | Rz 2/9 um | 0.43 | 30.9 | 36.0 |
| r10 | Rz 2/10 um | 0.27 | 29.2 | 40.1 |
| r12 | Rz 2/12 um | 0.12 | 29.5 | not run |
| cc46 | Cc 46 um, Rz 2/8 um | 0.32 | 33.9 | not run |

A longer resistor damps the ring at the fast corner but makes the loop creep into the band at slow_hot, where r10 needs 40.1 ns. r9 is kept. A smaller resistor (r6) leaves a slow doublet that misses the settling row at this corner.

## 3 Result

With the merged cells the band margin at ff, 85 C and 1.08 V reads 0.53 mV with the input centre 50 mV low and 0.63 mV with it 50 mV high (`signoff sim signoff/sylhold.toml settle --samples 0`, extracted core). The mismatch record of the same point over 40 fixed-seed samples is in doc/mismatch_fast_hot_low.md, written by `make mismatch`.

The clean-clone sign-off of the present circuit (input gate in 10 um fingers, error amplifier at vsense) reads a band margin of 0.644 mV at fast_cold, and at ff, 85 C, 1.08 V 0.644 mV with the input centre 50 mV low and 0.84 to 0.88 mV otherwise (`signoff run signoff/sylhold.toml`, extracted core).

### Under mismatch

`make mismatch` (40 fixed-seed samples at ff, 85 C, 1.08 V, extracted core) settles every sample within 40 ns, worst 34.19 ns and mean plus 3 sigma 35.35 ns, but two samples keep less than 0.3 mV of band margin: seed 35 with 0.214 mV and seed 29 with 0.240 mV (mean 0.663 mV, mean less 3 sigma 0.117 mV). The settle waveforms of seed 35 and of the same point without mismatch, read 20 to 50 ns into the rising hold, show the same shape: the output passes its final value near 20 ns, overshoots and rings back once. Without mismatch the overshoot peaks at +6.95 mV and the lobe after the last exit at -0.29 mV; in seed 35 the overshoot peaks at +13.83 mV and the lobe at -0.79 mV, and in seed 29 at +13.12 and -0.76 mV. The lobe stays near 4 to 6 % of the overshoot, so the loop's damping is unchanged and mismatch enlarges the overshoot at the end of slewing. The record lists both samples as misses. Removing them needs a smaller overshoot after slewing or more damping, each of which moves slow_hot's settling (34.36 ns) toward its 40 ns; no attempt on it is recorded yet, and it stands in signoff/pending as band_margin_mismatch.

## 4 FVF recovery

The fvf testbench reads a recovery of 10.8 to 19.4 ns over the four corners against the plan's 3 ns. A cell leaves regulation at the start of every full-scale hold, when the summing node that its follower tracks steps by up to 0.24 V and its shunt gate runs to the clamp, and it returns when the summing-node error falls back inside its window. The recovery time is therefore the length of the slewing interval, set by the first stage's current into Cc, and not a delay of its own added to it. The settling row counts it whole, from the clock edge to the last exit from the band, and the lobe above was traced to the nulling zero and not to the recovery.

### The centre at tt, 85 C, 1.08 V

The crossing runs (`make crossings`) read the band margin at tt, 85 C, 1.08 V with the input centre at vdd/2 as 0.190 mV, a point the sign-off's rows at 85 C and 1.08 V did not hold, as they read only the centres 50 mV off. The rising step enters the band at 23.8 ns and overshoots to +0.81 mV at 28 ns; the falling step's lobe is 0.11 mV. `signoff sim signoff/sylhold.toml settle --corner fast_cold,tt --at temp=85 --at vdd=1.08 --at cm_offset=0 --samples 0 -j 2` (extracted core) gives the same 0.190 mV at tt and 0.709 mV at ff, with settling at 28.88 and 31.77 ns. settling_fast_hot_low and band_margin_fast_hot_low now read the centre too, and the band margin there stands in signoff/pending with no attempt recorded yet.
