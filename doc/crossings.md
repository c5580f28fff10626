# Crossings

CI runs every bench at tt, ss_cold and ff_hot, where process, supply, temperature and the passives move together. The specification's ranges also allow them to move apart, so we run every transistor bench but `trim` at five crossings outside CI:

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.71 V | 85 C | low |
| ff_hot_rchigh | ff | 1.89 V | 85 C | high |
| ss_cold_rclow | ss | 1.71 V | -20 C | low |
| tt_cold | tt | 1.8 V | -20 C | typical |
| tt_hot | tt | 1.8 V | 85 C | typical |

`bench/crossings.toml` includes `signoff/gaspar.toml` and adds these corners, so the kit is set up exactly as in CI and `gaspar_amp` and `gaspar_reset` are simulated from their extracted layout (capacitance only), with the other three leaves as schematics. `make crossings` calls `signoff sim` once for each bench and corner, without mismatch samples, and collects what each call prints in `build/crossings/results.txt`. The table below is generated from that file by `python3 doc/crossings.py build/crossings/results.txt`, which `make crossings` writes to `build/crossings/table.md`. The `model`, `logic` and `flow` benches are left out, since the model follows the transistor benches and the logic has no analog corner.

## Results

The figures come from the extracted `gaspar_amp` and `gaspar_reset` and the schematics of the other leaves at f16ac1d, from `make crossings CROSSING_JOBS=4` run on 2026-12-24, which took about 25 minutes. The `wake` runs at four of the crossings found no layout in that run, because the layout was rebuilt while they started, so those four were run again by the same `signoff sim` command and their output replaced in `build/crossings/`.

| row | limit | ff_hot_lowv | ff_hot_rchigh | ss_cold_rclow | tt_cold | tt_hot |
|---|---|---|---|---|---|---|
| enc | at most 160 e- | 132.2 | 132.1 | 99.82 | 101 | 128 |
| enc_typical | at most 110 e-, at tt only | 132.2 | 132.1 | 99.82 | 101 | 128 |
| gain | at least 60 dB | 67.98 | 68.1 | 76.71 | 76.41 | 69.87 |
| phase_margin | at least 55 deg | 113.2 | 108.6 | 110.6 | 107.9 | 110.5 |
| baseline_stability | at least 55 deg | 85.49 | 86.57 | 85.7 | 85.98 | 85.76 |
| mip_typical | 6 to 12 mV, at tt only | 8.422 | 6.505 | 8.755 | 7.653 | 7.467 |
| mip | 5 to 14 mV | 8.422 | 6.505 | 8.755 | 7.653 | 7.467 |
| peaking_time | 0.7 to 1.3 us | 0.8547 | 1.291 | 0.7347 | 0.9387 | 1.027 |
| wake_baseline | at most 3 mV | 0.2813 | 0.0037 | 0.1007 | 0.0823 | 0.094 |
| wake_mip | at most 2 % | 0.3162 | 0.7073 | 0.1074 | 1.309 | 0.9133 |
| power | at most 360 uW, at tt only | 156.3 | 176.8 | 149.8 | 160.9 | 165.7 |
| sleep_current | at most 1 uA | 0.1838 | 0.2409 | 0.0004708 | 0.0005572 | 0.03333 |
| reset_tracking | -15 to 15 % | -12.51 | -13.27 | 10.41 | 8.613 | -9.726 |
| leakage_mip | 5 to 14 mV | 7.44 | 5.67 | 7.609 | 6.603 | 6.51 |
| leakage_peaking | 0.7 to 1.3 us | 0.7347 | 1.099 | **0.6267 missed** | 0.7947 | 0.8747 |
| leakage_taken | printed, nA | 1 | 2 | 0 | 10 | 5 |
| powerup_settle | printed, us | 120 | 140 | 180 | 340 | 200 |
| supply_charge | printed, e- | -6472 | -6542 | -6463 | -6500 | -6498 |

## Reading the table

- With `--corner`, signoff judges every row at the corner given, including the rows that the specification states at tt alone (`enc_typical`, `mip_typical`, `power`). These are printed here and not judged.
- Every row of the specification holds at every crossing.
- The project's own row `leakage_peaking` fails at ss_cold_rclow: with 1 nA of DC leakage into `in` the peaking time is 0.627 us against 0.735 us without leakage. Leakage shortens the pulse most where the pulse is already shortest, and `vg` follows `csa` within the pulse through the gate capacitance of the replica. The attempts to mend it are in `doc/failures.md`, and the case stays listed in `signoff/pending`.
- The thinnest margins of the rows that hold are the peaking time at ff_hot_rchigh (1.291 us, 0.7 % below the limit), the reset tracking at ff_hot_rchigh (-13.27 % against 15 %) and the peaking time with 1 nA of leakage at ff_hot_lowv (0.735 us).
- The channel takes 1 nA of leakage at ff_hot_lowv, 2 nA at ff_hot_rchigh, 5 nA at tt_hot and 10 nA at tt_cold, and none at ss_cold_rclow.
