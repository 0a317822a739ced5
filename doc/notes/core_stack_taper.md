# Gain short at slow_hot from equal-length stacks

The gain testbench read 64.0 dB at slow_hot against 66 dB, and the settle testbench found the long-hold finals 3.18 mV short of 1.0 V there. At 1.08 V and 85 C the outputs leave the second-stage stacks little headroom, so at each end of the swing one stack sat at the edge of saturation, and the top device of each input-pair stack had only 15 mV above its saturation voltage. Lengthening or widening whole stacks moved vref1 and traded first-stage headroom for second-stage gain. Every stack is now tapered, with the long device at the drain (input pair 1, 0.75 and 0.5 um, second stage and both replicas 0.45, 0.25 and 0.13 um), so the top device gives the output resistance and the lower ones keep the saturation voltage low. The gain now reads 68.6 dB at slow_hot and the span error 2.25 mV.
