# Real-number model of the channel

`funtia.sv` is a discrete-time model of the channel from photocurrent and supply to the differential
output. It steps every 12.5 ps (1/32 of a bit at 2.5 Gb/s) and runs under Verilator (`--binary`). Every
filter is a second-order section placed by the bilinear transform, prewarped to its own corner where it has
one, and run as the difference equation y[n] = b0 x[n] + b1 x[n-1] + b2 x[n-2] - a1 y[n-1] - a2 y[n-2].
At the first step every section starts at the DC point of its input, so the offset loop starts settled.

The photocurrent, with the input-referred noise added, passes the transimpedance (two pole pairs, one zero
and a delay of whole steps). The supply passes its own leak filter and delay. Their sum passes the offset
loop, a second-order high-pass followed by a shelf, and then a soft limiter (tanh towards each swing limit).

## Ports

| Port | Direction | Description |
|---|---|---|
| iph | input, real | photocurrent into pdin (A) |
| vdd | input, real | supply source voltage, ahead of the testbench's 1 Ohm and 1 nH (V) |
| outp, outn | output, real | outputs, OUTPUT_CM plus and minus half the differential voltage (V) |

## Parameters

| Parameter | Unit | Meaning |
|---|---|---|
| ZT_OHM | Ohm | transimpedance in band |
| POLE1_HZ, POLE1_Q, POLE2_HZ, POLE2_Q | Hz, - | the two pole pairs |
| ZERO_S | s | zero (1 + s ZERO_S) |
| DELAY_STEPS | steps | excess delay of the signal |
| LOOP_HZ, LOOP_Q | Hz, - | offset loop high-pass, s^2 / (s^2 + s w / q + w^2) |
| SHELF_ZERO_HZ, SHELF_POLE_HZ | Hz | offset loop shelf, (s + wz) / (s + wp) |
| LEAK_GAIN | V/V | supply leak ahead of the loop, at DC |
| LEAK_A_N1 ... LEAK_C_D2 | s, s^2 | three sections (1 + n1 s + n2 s^2) / (1 + d1 s + d2 s^2) of the leak |
| LEAK_POLE_HZ, LEAK_DELAY_STEPS | Hz, steps | last pole and delay of the leak |
| NOISE_WHITE | A/rtHz | input-referred white noise |
| NOISE_CORNER_HZ | Hz | where the rising noise equals the white noise |
| NOISE_FLICKER | A^2 | flicker coefficient kf of kf / f |
| NOISE, SEED | - | noise on, and the seed of its generator |
| SWING_HIGH, SWING_LOW | V | differential output limits |
| OUTPUT_CM | V | output common mode |

## Fit

`benches/model.py` (the `model` bench) runs its own ac, supply, noise and large-signal decks on the
transistors at each corner with iavg = 100 uA, fits the parameters with `benches/modelfit.py`, and writes
them as `fit.svh` into the run folder. Both testbenches include that file in the model's parameter list.

| Part | Fit | Tolerance |
|---|---|---|
| transimpedance | complex rational fit from 20 MHz to 20 dB below the 100 MHz value, delay scanned over whole steps | 0.5 dB within 10 dB of the 100 MHz value |
| offset loop | complex fit below 20 MHz of s^2 (s + c) over a cubic | 0.5 dB |
| supply leak | complex rational fit of four zeros and five poles, or six and seven where that is not enough, 1 MHz to 2 GHz, after the loop is divided out | 1.5 dB from 1 MHz to 1 GHz |
| noise | white + rise f^2 + flicker / f on the input-referred density | 1.5 dB, and 5 % of the rms from 1 MHz to 1.75 GHz |
| swing | extremes of outp - outn under a 1 mA sine at 250 MHz | beyond 50 mV each way |

The flicker noise comes from seven one-pole low-passes spaced half a decade apart from 300 kHz. The rising
noise has a far pole at a quarter of the step rate, above which the transimpedance has long rolled off.

## Testbenches

`tones.sv` drives sine tones of 10 uA from 100 MHz on a 10 MHz grid, each over a window of exactly 8000
steps, with the noise off, and writes the model's transimpedance to `tones.txt`. The `model` bench takes
the bandwidth from it as the `ac` testbench takes it from the transistors.

`eye.sv` drives PRBS-15 (20 uA peak-to-peak, 50 ps edges) into two copies of the model with the same
noise draws, one of them with 50 mV of 100 MHz ripple on its supply. The first four bits sit at the mean
and 512 more are left out. For each of 96 sampling delays over three bits it writes to `eye.txt` the mean,
lowest one and highest zero of both copies. The `eye` bench (`benches/eye.py`) takes the delay where the
rippled eye is widest.
