# Charge sweep

The model's one-MIP gain is taken from block simulations at each corner, and its peak is swept in charge up to 20 MIP (80,000 e-). Transistor pulses of the whole channel at 1, 5, 10 and 20 MIP check it at the same corner. The recovery time is the time after the 20 MIP charge from which `out` stays within 1 mV of its baseline. The integral nonlinearity is the largest deviation of the model's peaks from their least-squares line through zero, in % of the 20 MIP peak.

| corner | charge (MIP) | model peak (mV) | transistor peak (mV) | model - transistor (%) |
|---|---|---|---|---|
| tt | 1 | 7.623 | 7.576 | +0.62 |
| tt | 5 | 38.538 | 37.989 | +1.44 |
| tt | 10 | 77.369 | 76.000 | +1.80 |
| tt | 20 | 152.763 | 150.186 | +1.72 |
| ss_cold | 1 | 6.671 | 6.626 | +0.68 |
| ss_cold | 5 | 33.758 | 33.225 | +1.60 |
| ss_cold | 10 | 67.771 | 66.479 | +1.94 |
| ss_cold | 20 | 134.884 | 132.111 | +2.10 |

| corner | model INL to 20 MIP (%) | transistor INL, 4 points (%) | model recovery (us) | transistor recovery (us) |
|---|---|---|---|---|
| tt | 0.86 | 0.46 | 27.1 | 28.2 |
| ss_cold | 0.31 | 0.24 | 40.5 | 26.3 |

- The model's peaks are within 2.1 % of the transistors' at every spot check.
- MR enters the model through DC sweeps with `vg` held, which leave out MR's well. Within a pulse the well follows `vg` and is recharged from `in`, so the transistor's tail after the peak is faster than the model's, which shows most in the recovery at ss_cold (see `doc/failures.md`).

![Model charge sweep, lines from the model and points from transistors](charge_sweep.png)

Transistor figures come from the extracted `gaspar_amp` and `gaspar_reset` (capacitance only) with the other leaves as schematics. The model's parameters come from block simulations of the same netlists at the same corner.

## Run

Made by `make charge-sweep`, which ran these steps:

| step | result |
|---|---|
| charge_sweep.tt.status | `signoff sim bench/model/records.toml charge_sweep --corner tt -j 1 --samples 0`: exit 0, log build/records/charge_sweep.tt.txt |
| charge_sweep.ss_cold.status | `signoff sim bench/model/records.toml charge_sweep --corner ss_cold -j 1 --samples 0`: exit 0, log build/records/charge_sweep.ss_cold.txt |
