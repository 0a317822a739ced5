# Crossing runs

The tables in this folder are written by `make crossings`, which runs the
shortest testbenches with `signoff sim` at a crossing of the specified ranges
and copies each run's table here unchanged. The runs are made on the
schematic. fast_hot_low is the fast_cold corner (ff, bcs passives) taken to
85 C and 1.08 V, and the settle runs there move the input common mode 50 mV
below and above half the supply. The slow and cold crossing is the locked
slow_cold corner, which every sign-off run covers.

At fast_hot_low with the input common mode 50 mV low the held output falls
5.7 mV short of full scale, so the settle table reports the whole hold. The
design note on that crossing records the attempts to mend it.
