# Tracking table clamped at its end levels

The tracking testbench first ramped each input over exactly the table's range of +/-0.3 V. model/extract.py reads the ramps only 1 ns inside their ends, past the corner transients, so the +/-0.3 V rows took the values at +/-0.28 V. A test with a known resistance against level (tests/test_extract.py) showed the end rows 1 % off. The ramps now run over +/-0.35 V, and the extraction fails when a ramp does not cover every level of the table.
