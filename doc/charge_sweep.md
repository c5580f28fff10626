# Charge sweep

The model's one-MIP gain is taken from block simulations at each corner, and its peak is swept in charge up to 20 MIP (80,000 e-). Transistor pulses of the whole channel at 1, 5, 10 and 20 MIP check it at the same corner. The recovery time is the time after the 20 MIP charge from which `out` stays within 1 mV of its baseline. The integral nonlinearity is the largest deviation of the model's peaks from their least-squares line through zero, in % of the 20 MIP peak.

| corner | charge (MIP) | model peak (mV) | transistor peak (mV) | model - transistor (%) |
|---|---|---|---|---|
| tt | 1 | 8.122 | 8.356 | -2.81 |
| tt | 5 | 41.161 | 42.210 | -2.48 |
| tt | 10 | 82.656 | 84.622 | -2.32 |
| tt | 20 | 165.509 | 168.979 | -2.05 |
| ss_cold | 1 | 7.071 | 7.249 | -2.44 |
| ss_cold | 5 | 35.849 | 36.486 | -1.75 |
| ss_cold | 10 | 71.963 | 73.066 | -1.51 |
| ss_cold | 20 | 142.304 | 143.554 | -0.87 |
| ff_hot | 1 | 9.238 | 9.514 | -2.90 |
| ff_hot | 5 | 46.870 | 48.416 | -3.19 |
| ff_hot | 10 | 94.312 | 97.349 | -3.12 |
| ff_hot | 20 | 189.406 | 195.143 | -2.94 |

| corner | model INL to 20 MIP (%) | transistor INL, 4 points (%) | model recovery (us) | transistor recovery (us) |
|---|---|---|---|---|
| tt | 0.13 | 0.07 | 25.7 | 25.9 |
| ss_cold | 0.74 | 0.69 | 67.6 | 64.0 |
| ff_hot | 0.22 | 0.17 | 21.9 | 24.1 |

The reset's current from `in` with `vg` held at its level, as the model takes it from its DC sweeps: MR's channel, and the current of the junctions on `in` whose body is elsewhere (MR's first unit, MWK and MLK). A negative junction current is reverse leakage into `in`.

| corner | csa below its level (V) | MR (pA) | junctions (pA) |
|---|---|---|---|
| tt | 0.3 | 33.8 | 0.00034 |
| tt | 0.6 | 34.1 | 0.00034 |
| ss_cold | 0.3 | 31.9 | 3.65e-07 |
| ss_cold | 0.6 | 32.2 | 3.65e-07 |
| ff_hot | 0.3 | 35.1 | 0.135 |
| ff_hot | 0.6 | 35.3 | 0.135 |

The amplifier's open-loop gain at 1 kHz with `csa` held below its level, as the model takes it from the amplifier's block run. A gain that rises as `csa` falls leaves a smaller share of a large charge on the sensor at the peak, and a gain that falls near the cascode floor a larger one.

| corner | csa -0.6 V | csa -0.4 V | csa -0.2 V | csa +0.0 V |
|---|---|---|---|---|
| tt | 2599 | 6004 | 6139 | 5127 |
| ss_cold | 34 | 3068 | 6702 | 6849 |
| ff_hot | 5158 | 5143 | 4225 | 2556 |

The peak per MIP at 20 MIP against the one-MIP peak:

| corner | model (%) | transistors (%) |
|---|---|---|
| tt | +1.89 | +1.11 |
| ss_cold | +0.62 | -0.98 |
| ff_hot | +2.51 | +2.55 |

- The model's peaks are within 3.2 % of the transistors' at every spot check.
- MR enters the model through DC sweeps with `vg` held, which leave out the replica's state after a large charge, so the recovery is the model's weakest figure, up to 3.6 us from the transistors'.

![Model charge sweep, lines from the model and points from transistors](charge_sweep.png)

Transistor figures come from the schematics of every leaf (`signoff sim --schematic`). The model's parameters come from block simulations of the same netlists at the same corner.

## Run

Made by `make charge-sweep RECORD_FLAGS=--schematic`, which ran these steps:

| step | result |
|---|---|
| charge_sweep.tt.status | `signoff sim bench/model/records.toml charge_sweep --corner tt -j 1 --samples 0 --schematic`: exit 0, log build/records/charge_sweep.tt.txt |
| charge_sweep.ss_cold.status | `signoff sim bench/model/records.toml charge_sweep --corner ss_cold -j 1 --samples 0 --schematic`: exit 0, log build/records/charge_sweep.ss_cold.txt |
| charge_sweep.ff_hot.status | `signoff sim bench/model/records.toml charge_sweep --corner ff_hot -j 1 --samples 0 --schematic`: exit 0, log build/records/charge_sweep.ff_hot.txt |
