# Output common mode slow to recover from its start level

At fast_cold the output common mode sat near 0.88 V against a vocm of 0.66 V in the first holds, the upper output ran into its pmos sources at +0.4 V, and the gain testbench read 48.9 dB. At slow_hot it sat 0.16 V low and the held value crept for more than 50 ns. The start level of cm2 was 0.1 V from its settled level at these corners, and the switched-capacitor loop removed only a third of the error per period, because its refresh capacitors were half the size of the sensing ones. The refresh capacitors are now four times the sensing ones (16 um and 8 um squares) with wider switches, and cm2 now starts at the vbcm2 replica level. The gain is now above 69 dB at fast_cold.
