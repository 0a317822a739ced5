# Output common mode low from a narrow replica

The output common mode settled 35 to 70 mV below vocm. The vref1 replica was scaled from the second-stage NMOS by width alone (0.96 um against 6 um fingers), and the narrow device is weaker per micron, so the second stage drew 330 uA where 250 uA was intended and the switched-capacitor loop had to pull cm2 well below vbcm2. The replica width was set in simulation and the tap drains were given a cascode at vcmi so that the tap ratio, and with it the first-stage common mode, holds over corners. The output common mode in a long hold is now within 24 mV of vocm at the four sign-off corners (0.516 V against 0.54 V at slow_cold after the stacks were tapered).
