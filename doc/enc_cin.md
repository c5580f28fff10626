# ENC against input capacitance

The model's ENC adds the amplifier's series white and 1/f noise, the parallel noise of RF and the shaper's own noise, each through the weighting coefficients of the shaper as the model computes it, and takes every parameter from block simulations at the corner. The sensor capacitance is the only thing changed. The transistor points are the noise bench's estimate (.noise at `out` from 1 Hz to 1 GHz over the one-MIP peak) with the sensor replaced.

Corner tt:

| sensor (pF) | model ENC (e-) | series white | series 1/f | parallel | shaper | transistor ENC (e-) |
|---|---|---|---|---|---|---|
| 0.5 | 90.2 | 37.0 | 35.6 | 43.2 | 60.2 | 91.1 |
| 0.75 | 100.9 | 48.0 | 47.2 | 43.5 | 61.3 |  |
| 1 | 112.7 | 58.7 | 58.9 | 43.8 | 62.3 | 113.4 |
| 1.25 | 125.3 | 69.0 | 70.5 | 44.1 | 63.4 |  |
| 1.5 | 138.3 | 79.1 | 82.1 | 44.4 | 64.5 |  |
| 1.75 | 151.6 | 88.9 | 93.7 | 44.7 | 65.6 |  |
| 2 | 165.2 | 98.5 | 105.3 | 45.0 | 66.7 | 166.0 |

Corner ff_hot:

| sensor (pF) | model ENC (e-) | series white | series 1/f | parallel | shaper | transistor ENC (e-) |
|---|---|---|---|---|---|---|
| 0.5 | 99.0 | 48.2 | 42.6 | 46.1 | 59.5 | 99.4 |
| 0.75 | 114.1 | 62.4 | 56.7 | 46.5 | 61.1 |  |
| 1 | 130.2 | 76.0 | 70.8 | 46.9 | 62.9 | 130.1 |
| 1.25 | 146.9 | 89.2 | 84.8 | 47.4 | 64.6 |  |
| 1.5 | 163.9 | 102.0 | 98.9 | 47.8 | 66.4 |  |
| 1.75 | 181.2 | 114.4 | 113.1 | 48.2 | 68.1 |  |
| 2 | 198.7 | 126.6 | 127.2 | 48.6 | 69.9 | 198.4 |

- The model is within 1.0 % of the noise bench at every spot check.
- The parallel term is the reset's own noise current into `in`, from `.noise` of the reset with `in` and `csa` held, which exceeds 4kT/RF in the shaper's band.

![Model ENC against sensor capacitance, lines from the model and points from transistors](enc_cin.png)

Transistor figures come from the extracted `gaspar_amp` and `gaspar_reset` (capacitance only) with the other leaves as schematics. The model's parameters come from block simulations of the same netlists at the same corner.

## Run

Made by `make enc-cin`, which ran these steps:

| step | result |
|---|---|
| enc_cin.tt.status | `signoff sim bench/model/records.toml enc_cin --corner tt -j 1 --samples 0`: exit 0, log build/records/enc_cin.tt.txt |
| enc_cin.ff_hot.status | `signoff sim bench/model/records.toml enc_cin --corner ff_hot -j 1 --samples 0`: exit 0, log build/records/enc_cin.ff_hot.txt |
