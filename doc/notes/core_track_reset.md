# Track phase did not reset at slow_cold

At slow_cold the differential output was still -0.21 V at the end of track after a full-scale negative hold, and the held error was 5 to 6 mV. Near 0.6 V only the PMOS of a transmission gate conducts at slow_cold, and the first-stage equalizer (1 um and 2 um wide, 0.5 um long) was far too weak to discharge the Miller capacitors in 47 ns. The equalizer is now 20 um NMOS and 40 um PMOS at 1 um length, and the end-of-track residue is below 1 mV at every corner run. The output short in the working bench was enlarged the same way.
