# Large-step ringing after the second-stage change

After the second stage was stacked and its current raised, a full-scale hold rang with a 12 ns period and up to 36 mV of overshoot at slow_cold, and settling took 30 to 38 ns. With 6 um of nulling resistor the zero sat well above the output pole. With 10 um the loop turned overdamped with a slow tail once the bench switches were drawn in fingers. The resistor is now 8 um long (about 1.1 kOhm), which gave settling to 1 mV in 15 to 28 ns over the five corners run and no overshoot on a 20 mV step at tt, slow_cold and slow_hot. With the tapered stacks and the differential output load the settle testbench reads 18.2 to 26.4 ns over the four sign-off corners.
