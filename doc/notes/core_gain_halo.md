# DC gain limited by halo devices

The first stage gave a differential gain near 40 and the second stage near 13, for about 55 dB overall in long holds at full swing. The cross-coupled taps amplify the drain conductance of the input pair exactly as they amplify its transconductance, so the first-stage gain equals the intrinsic gain of the pair. A single 2 um device was no better than a 1 um one because of the halo implants. Each pair device and each second-stage device is now a stack of three equal devices on one gate, which raised the gain to 66 to 70 dB at tt, slow_cold and fast_cold. The larger pair also loaded the summing nodes, which is why the held error did not fall with the gain, and the stacks were later shortened to 0.75 um. With equal 0.75 um devices the gain testbench read 67.2 dB at tt and 64.0 dB at slow_hot. The stacks are now tapered, as described in the note on the slow_hot gain, and the gain is above 68 dB at every corner.
