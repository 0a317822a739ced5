# Second-stage headroom at full scale

With the output common mode now held on vocm, the headroom of the second stage at full scale depends on vocm alone. The headroom testbench builds the core from the schematic ota and cmfb, holds +0.5 V and -0.5 V of differential output for 150 ns each, and prints the margin over saturation (drain-source voltage less the model's saturation voltage) of every signal-path device at the end of both holds, and the least of them as margin_mv. Only the top device of each stack on one gate is judged, because the lower devices run in triode by design. The stretch row headroom_margin holds it against 50 mV at slow_cold and slow_hot and gates nothing, because the 50 mV segments of the gain row judge the effect on the circuit.

## 1 Margins with vocm at vdd/2

The table below gives the margins in mV from the sign-off simulation `signoff sim signoff/sylhold.toml headroom --corner slow_cold,slow_hot --samples 0 -j 3` (schematic core), with the worst of the two holds for each device.

| Device | Function | slow_cold | slow_hot |
|---|---|---|---|
| xm1, xm2 | top of the input-pair stacks | 128.2 | 53.2 |
| xmlpc, xmlnc | cascodes of the first-stage loads | 50.7 | 43.2 |
| xmlp, xmln | fixed first-stage loads | 119.4 | 86.6 |
| xmtp, xmtn | trim first-stage loads | 98.5 | 50.4 |
| xmn2p, xmn2n | top of the second-stage NMOS stacks | 8.2 | -23.6 |
| xmp2p, xmp2n | top of the second-stage PMOS stacks | 77.2 | 45.4 |

At slow_hot the two second-stage stacks keep -23.6 and 45.4 mV at 0.25 V of swing per side. Moving vocm trades one against the other almost one for one, so their sum of 22 mV leaves at most about 11 mV each, and no level of vocm gives both stacks 50 mV. The gain testbench reads 69.11 dB and 69.13 dB in its two end segments at slow_hot (schematic), so vocm at vdd/2 already balances the gain lost on the two sides, and it also matches the input common mode, which keeps the common-mode step at hold start small. vocm therefore stays at vdd/2.

## 2 Attempts

Each attempt is an ngspice run of the headroom and gain testbenches on a copy of the cells with the sign-off's corner libraries and options (schematic). Margins are in mV at slow_hot, and the gain is the least 50 mV segment at slow_hot.

| Name | Change | NMOS top | PMOS top | Pair top | Load cascode | gain_db |
|---|---|---|---|---|---|---|
| h1 | second-stage NMOS top devices 28.5 to 57 um and their replica 1.6 to 3.2 um, PMOS top devices 120 to 160 um | -34.4 | 47.0 | 45.7 | 54.1 | not run |
| h2 | both NMOS devices of each stack 28.5 to 57 um, both replica devices 1.6 to 3.2 um | 6.6 | 45.9 | -3.7 | 104.5 | not run |
| h3 | vocm 25 mV above vdd/2 (divider 28.6 and 31.4 um) | 2.6 | 21.4 | 33.0 | 46.4 | 68.99 |

In h1 the wider top device left more of the stack's drop to the lower device (0.137 V against 0.091 V) as the stack current rose, so the NMOS margin fell. In h2 the wider stack and replica lowered vref1, and with it the first-stage outputs, so the NMOS stack gained 30 mV and the input pair lost 57 mV. In h3 the higher output common mode lifted the summing nodes and the FVF nodes through the sampling capacitors, so the input pair lost 20 mV, and the gain did not change. The headroom asked of the second stage at slow_hot is therefore not reached by vocm or by width at the present current, and it stays listed as a part of the plan not met, with the gain row met at every corner.
