# Settling mismatch at the fast, hot, low-supply crossing

Written by tools/mismatch_record.py from the run named below. Do not edit by hand.

## 1 Run

The settle testbench was run with 40 mismatch samples of fixed seeds (1 to 40) by the command below.

    signoff sim signoff/sylhold.toml settle --corner fast_cold --at temp=85 --at vdd=1.08 --samples 40 -j 4 --out build/mismatch

Every sample ran at the fast, hot, low-supply crossing (ff, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs), with the kit's mismatch sections. The netlist held the core extracted from its layout and bias, phasegen, sampler from their schematics, with the estimated wire loads between the blocks. No sample without mismatch is counted here.

## 2 Figures

The table below gives each figure over the 40 samples. The worst is the largest, except for the band margin, where it is the smallest. Sigma is the sample standard deviation. The 3 sigma column holds the mean plus three sigma, and the mean minus three sigma for the band margin. The limits are those of the settling, output_cm_settling and ocm_level rows, the 15 mV that the plan's section on margins sets for the excursion, and a band margin of 0.3 mV kept inside the 1 mV band.

| Figure | Unit | Limit | Worst | Mean | Sigma | 3 sigma | Samples | Outside |
|---|---|---|---|---|---|---|---|---|
| Settling to 1 mV (settle_ns) | ns | at most 40 | 34.193 | 31.738 | 1.205 | 35.351 | 40 | 0 |
| Band margin after the last exit (band_margin_mv) | mV | at least 0.3 | 0.214 | 0.663 | 0.182 | 0.117 | 40 | 2 |
| Output CM from vocm once within 10 mV (cm_excursion_mv) | mV | at most 15 | 16.211 | 9.674 | 3.687 | 20.736 | 40 | 2 |
| Output CM from vocm 40 ns into hold (ocm_level_mv) | mV | at most 15 | 9.432 | 4.756 | 2.443 | 12.085 | 40 | 0 |
| Output CM 40 ns into hold from its final (ocm_mv) | mV | at most 10 | 3.795 | 2.311 | 1.052 | 5.466 | 40 | 0 |

0 of the 40 samples settle later than 40 ns. The sign-off's settling_yield row reads 1 for the run (fast_cold temp=85.0 vdd=1.08, mean of 40 samples).

## 3 Misses

The figures below are not met.

- 2 of 40 samples have band_margin_mv under 0.3 mV (worst 0.214 mV).
- 2 of 40 samples have cm_excursion_mv over 15 mV (worst 16.211 mV).

## 4 Samples

The figures of each sample are listed below.

| Seed | settle_ns (ns) | band_margin_mv (mV) | cm_excursion_mv (mV) | ocm_level_mv (mV) | ocm_mv (mV) |
|---|---|---|---|---|---|
| 1 | 30.664 | 0.797 | 8.108 | 3.678 | 2.160 |
| 2 | 30.774 | 0.800 | 4.036 | 0.385 | 0.280 |
| 3 | 32.692 | 0.499 | 12.206 | 6.549 | 2.592 |
| 4 | 31.728 | 0.738 | 7.137 | 2.609 | 1.664 |
| 5 | 31.576 | 0.564 | 14.254 | 8.173 | 3.117 |
| 6 | 31.878 | 0.667 | 8.353 | 3.421 | 1.829 |
| 7 | 30.222 | 0.882 | 3.263 | 3.143 | 2.065 |
| 8 | 33.576 | 0.638 | 12.606 | 7.005 | 2.930 |
| 9 | 31.231 | 0.864 | 3.933 | 0.857 | 1.050 |
| 10 | 31.608 | 0.811 | 6.683 | 2.986 | 0.568 |
| 11 | 31.422 | 0.670 | 12.973 | 7.580 | 3.291 |
| 12 | 29.083 | 0.905 | 3.916 | 0.822 | 1.690 |
| 13 | 32.648 | 0.474 | 11.695 | 6.007 | 1.265 |
| 14 | 32.425 | 0.477 | 12.492 | 5.829 | 3.160 |
| 15 | 31.669 | 0.772 | 6.850 | 2.476 | 0.142 |
| 16 | 32.668 | 0.531 | 10.112 | 3.816 | 2.954 |
| 17 | 32.594 | 0.363 | 12.237 | 5.180 | 3.245 |
| 18 | 29.684 | 0.889 | 5.489 | 2.701 | 1.872 |
| 19 | 30.671 | 0.790 | 7.241 | 3.161 | 1.563 |
| 20 | 31.464 | 0.734 | 11.056 | 6.452 | 2.127 |
| 21 | 31.579 | 0.789 | 8.936 | 4.700 | 2.095 |
| 22 | 31.946 | 0.685 | 11.940 | 6.799 | 3.421 |
| 23 | 33.559 | 0.574 | 13.255 | 6.846 | 3.555 |
| 24 | 32.555 | 0.458 | 13.612 | 6.836 | 3.446 |
| 25 | 30.872 | 0.841 | 4.871 | 1.376 | 1.802 |
| 26 | 31.423 | 0.724 | 11.322 | 6.103 | 2.912 |
| 27 | 30.640 | 0.841 | 4.343 | 0.883 | 0.451 |
| 28 | 32.323 | 0.736 | 9.274 | 5.345 | 1.453 |
| 29 | 33.300 | 0.240 | 12.895 | 5.216 | 3.553 |
| 30 | 32.465 | 0.532 | 13.441 | 7.656 | 3.389 |
| 31 | 29.585 | 0.908 | 6.190 | 2.690 | 2.012 |
| 32 | 33.038 | 0.398 | 16.211 | 9.432 | 3.688 |
| 33 | 32.811 | 0.515 | 12.403 | 6.146 | 3.481 |
| 34 | 31.172 | 0.691 | 11.043 | 6.035 | 2.329 |
| 35 | 34.193 | 0.214 | 16.191 | 8.813 | 3.795 |
| 36 | 32.379 | 0.746 | 6.827 | 2.845 | 0.880 |
| 37 | 31.627 | 0.659 | 7.735 | 2.840 | 1.659 |
| 38 | 28.980 | 0.912 | 5.702 | 2.853 | 1.959 |
| 39 | 32.422 | 0.677 | 14.159 | 8.716 | 3.551 |
| 40 | 32.356 | 0.511 | 11.978 | 5.283 | 3.439 |
