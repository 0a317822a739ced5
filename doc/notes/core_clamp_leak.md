# Shunt clamp loaded the FVF loop at hot corners

An AC run of one FVF loop broken at its shunt gate gave a loop gain of only 2.4 dB at fast_hot_low. The clamp PMOS carried 2.7 uA at the quiescent point because its turn-on level sat only 0.16 V above the shunt gate, and its transconductance swamped the shunt gate node. The rppd step in the clamp replica was lengthened to 42 um and the clamp was narrowed to 2.5 um, which raised the loop gain to 6 dB at fast_hot_low and 12 to 13 dB at the cold corners. In a full-scale hold the tap current peaks at 2.25 times its quiescent value at tt and 2.9 times at slow_cold.
