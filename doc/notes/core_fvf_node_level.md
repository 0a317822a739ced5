# FVF nodes too low at tt

With vcmi at 0.60 V at tt the FVF nodes sat at 0.28 V, which left the shunts at the edge of saturation. During a 300 ns hold the input common mode sagged, the shunt gates rose, the tap currents grew and the first-stage common mode rose, which lowered the output common mode and the input common mode again through the sampling capacitors. The outputs collapsed after about 250 ns. The vcmi replica diode was narrowed (10 um to 3 um), which puts the FVF nodes at 0.38 V at tt and 0.44 V at slow_cold, and the long hold is now stable.
