# First-stage load outran the input pair

In the first hold-configuration run at tt the outputs sat at 0.08 V and the held value collapsed. The shunt taps and PMOS loads delivered more current than the input pair sank even with the trim part fully off, so the first-stage outputs settled 73 mV above vref1 and the second-stage NMOS overpowered its PMOS source. The tap drain sits about 0.3 V higher than the shunt drain, so channel-length modulation made the tap ratio 0.57 instead of 0.5. The taps were narrowed and the trim part enlarged, so that the trim carries about half of the load current (23 uA of 43 uA at tt) and the continuous-time loop has range at every corner.
