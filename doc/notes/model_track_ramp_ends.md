# Tracking table clamped at its end levels

The tracking testbench first ramped each input over exactly the table's range of +/-0.3 V. model/extract.py reads the ramps only 1 ns inside their ends, past the corner transients, so the +/-0.3 V rows took the values at +/-0.28 V. A test with a known resistance against level (tests/test_extract.py) showed the end rows 1 % off. The ramps were then run over +/-0.35 V, and the extraction fails when a ramp does not cover every level of the table.

The model itself then held the end values of the table for any plate level beyond it. That hid a second gap. A bottom plate starts each track from its output, at vocm plus or minus 0.25 V, and vocm sits 68 mV below half the supply at slow_cold (0.472 V at 1.08 V), so each negative sample restarts its plate near -0.32 V. With the slow_cold parameter file of `signoff sim signoff/sylhold.toml model --corner slow_cold --samples 0` (extracted core) cut back to +/-0.30 V, the tone testbench now stops at a plate of -0.311 V. The inputs alone reach 0.30 V from half the supply when their centre lies 50 mV off.

The ramps now run over +/-0.45 V and the table spans +/-0.40 V in 50 mV steps, and the model stops with a fatal error when a plate leaves the table (tests/test_model.py). The SFDR at the input centre did not move (68.69 dB at slow_cold, 77.50 dB at tt), because the gate near -0.32 V differs from its -0.30 V value by less than 1 ohm.
