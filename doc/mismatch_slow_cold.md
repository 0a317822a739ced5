# Settling mismatch at slow_cold

Written by tools/mismatch_record.py from the run named below. Do not edit by hand.

## 1 Run

The settle testbench was run with 40 mismatch samples of fixed seeds (1 to 40) by the command below.

    signoff run signoff/sylhold.toml

Every sample ran at slow_cold (ss, 1.08 V, -40 C, res wcs, cap wcs, hbt wcs), with the kit's mismatch sections. The netlist held the core extracted from its layout and bias, phasegen, sampler from their schematics, with the estimated wire loads between the blocks. No sample without mismatch is counted here.

## 2 Figures

The table below gives each figure over the 40 samples. The worst is the largest, except for the band margin, where it is the smallest. Sigma is the sample standard deviation. The 3 sigma column holds the mean plus three sigma, and the mean minus three sigma for the band margin. The limits are those of the settling, output_cm_settling and ocm_level rows, the 15 mV that the plan's section on margins sets for the excursion, and a band margin of 0.3 mV kept inside the 1 mV band.

| Figure | Unit | Limit | Worst | Mean | Sigma | 3 sigma | Samples | Outside |
|---|---|---|---|---|---|---|---|---|
| Settling to 1 mV (settle_ns) | ns | at most 40 | 34.818 | 32.589 | 1.321 | 36.551 | 40 | 0 |
| Band margin after the last exit (band_margin_mv) | mV | at least 0.3 | 0.783 | 0.828 | 0.022 | 0.761 | 40 | 0 |
| Output CM from vocm once within 10 mV (cm_excursion_mv) | mV | at most 15 | 8.122 | 5.448 | 1.135 | 8.853 | 40 | 0 |
| Output CM from vocm 40 ns into hold (ocm_level_mv) | mV | at most 15 | 8.121 | 5.174 | 1.448 | 9.517 | 40 | 0 |
| Output CM 40 ns into hold from its final (ocm_mv) | mV | at most 10 | 3.978 | 3.820 | 0.094 | 4.102 | 40 | 0 |

0 of the 40 samples settle later than 40 ns. The sign-off's settling_yield row reads 1 for the run (slow_cold, mean of 40 samples).

## 3 Misses

Every sample meets every limit above, and so does every mean plus or minus 3 sigma.

## 4 Samples

The figures of each sample are listed below.

| Seed | settle_ns (ns) | band_margin_mv (mV) | cm_excursion_mv (mV) | ocm_level_mv (mV) | ocm_mv (mV) |
|---|---|---|---|---|---|
| 1 | 32.578 | 0.840 | 5.555 | 5.553 | 3.746 |
| 2 | 33.788 | 0.817 | 7.332 | 7.332 | 3.845 |
| 3 | 31.973 | 0.835 | 4.425 | 3.544 | 3.866 |
| 4 | 33.332 | 0.790 | 6.414 | 6.414 | 3.778 |
| 5 | 32.208 | 0.830 | 4.209 | 3.776 | 3.705 |
| 6 | 32.705 | 0.824 | 6.987 | 6.986 | 3.887 |
| 7 | 34.184 | 0.808 | 8.122 | 8.121 | 3.905 |
| 8 | 31.399 | 0.828 | 4.752 | 2.937 | 3.816 |
| 9 | 33.937 | 0.814 | 7.882 | 7.881 | 3.898 |
| 10 | 33.432 | 0.830 | 5.310 | 5.309 | 3.865 |
| 11 | 31.750 | 0.859 | 3.549 | 3.543 | 3.661 |
| 12 | 33.602 | 0.830 | 6.671 | 6.671 | 3.932 |
| 13 | 32.117 | 0.823 | 3.713 | 3.703 | 3.955 |
| 14 | 31.950 | 0.824 | 5.409 | 5.409 | 3.812 |
| 15 | 33.296 | 0.799 | 5.885 | 5.885 | 3.978 |
| 16 | 32.303 | 0.816 | 5.390 | 5.389 | 3.908 |
| 17 | 32.138 | 0.831 | 5.986 | 5.899 | 3.932 |
| 18 | 34.818 | 0.783 | 3.696 | 3.696 | 3.878 |
| 19 | 33.300 | 0.814 | 6.069 | 6.069 | 3.782 |
| 20 | 33.143 | 0.835 | 5.484 | 5.484 | 3.803 |
| 21 | 32.487 | 0.850 | 4.778 | 4.774 | 3.868 |
| 22 | 31.454 | 0.863 | 5.304 | 5.298 | 3.642 |
| 23 | 30.562 | 0.855 | 4.778 | 4.711 | 3.709 |
| 24 | 31.793 | 0.831 | 4.737 | 4.737 | 3.789 |
| 25 | 34.780 | 0.795 | 5.027 | 5.026 | 3.839 |
| 26 | 31.331 | 0.866 | 4.315 | 4.309 | 3.675 |
| 27 | 33.235 | 0.833 | 5.967 | 5.965 | 3.868 |
| 28 | 34.527 | 0.792 | 5.085 | 5.084 | 3.755 |
| 29 | 30.231 | 0.817 | 6.747 | 6.556 | 3.914 |
| 30 | 32.242 | 0.833 | 4.204 | 4.202 | 3.740 |
| 31 | 34.388 | 0.801 | 5.913 | 5.911 | 3.947 |
| 32 | 31.161 | 0.832 | 5.252 | 2.400 | 3.716 |
| 33 | 30.714 | 0.861 | 5.956 | 5.806 | 3.799 |
| 34 | 32.948 | 0.836 | 6.266 | 6.266 | 3.782 |
| 35 | 29.365 | 0.853 | 3.930 | 2.438 | 3.733 |
| 36 | 33.642 | 0.805 | 4.933 | 4.933 | 3.971 |
| 37 | 33.020 | 0.830 | 5.833 | 5.829 | 3.824 |
| 38 | 34.761 | 0.795 | 3.828 | 3.828 | 3.798 |
| 39 | 31.377 | 0.863 | 5.347 | 2.381 | 3.611 |
| 40 | 31.584 | 0.860 | 6.893 | 6.892 | 3.868 |
