# Crossings

CI runs every bench at tt, ss_cold and ff_hot, where process, supply, temperature and the passives move together. The specification's ranges also allow them to move apart, so we run every bench but `trim` at five crossings outside CI:

| corner | process | vdd | temperature | resistors and capacitors |
|---|---|---|---|---|
| ff_hot_lowv | ff | 1.71 V | 85 C | low |
| ff_hot_rchigh | ff | 1.89 V | 85 C | high |
| ss_cold_rclow | ss | 1.71 V | -20 C | low |
| tt_cold | tt | 1.8 V | -20 C | typical |
| tt_hot | tt | 1.8 V | 85 C | typical |

`bench/crossings.toml` includes `signoff/gaspar.toml` and adds these corners, so the kit is set up exactly as in CI. `make crossings` calls `signoff sim` once for each bench and corner, two at a time and without mismatch samples, and collects what each call prints in `build/crossings/results.txt`. The table below is generated from that file by `python3 doc/crossings.py build/crossings/results.txt`, which `make crossings` writes to `build/crossings/table.md`.

## Results

The figures come from the schematic (the five leaves as committed at 8ac7d69), from `make crossings` run on 2026-12-24. The run took 9.5 minutes on two cores.

| row | limit | ff_hot_lowv | ff_hot_rchigh | ss_cold_rclow | tt_cold | tt_hot |
|---|---|---|---|---|---|---|
| enc | at most 160 e- | 123.7 | 120.4 | 93.03 | 92.45 | 118.7 |
| enc_typical | at most 110 e-, at tt only | 123.7 | 120.4 | 93.03 | 92.45 | 118.7 |
| gain | at least 60 dB | 68.02 | 68.14 | 76.73 | 76.43 | 69.89 |
| phase_margin | at least 55 deg | 118.9 | 108.4 | 113.5 | 107.4 | 112.5 |
| mip_typical | 6 to 12 mV, at tt only | 9.464 | 7.076 | 9.86 | 8.432 | 8.206 |
| mip | 5 to 14 mV | 9.464 | 7.076 | 9.86 | 8.432 | 8.206 |
| peaking_time | 0.7 to 1.3 us | 0.8147 | 1.283 | 0.7107 | 0.9227 | 1.003 |
| wake_baseline | at most 3 mV | 0.2931 | 0.1119 | 0.2726 | 0.0393 | 0.1557 |
| wake_mip | at most 2 % | 0.07713 | 0.192 | 0.1693 | 0.2347 | 0.1364 |
| power | at most 360 uW, at tt only | 152.8 | 172.8 | 144.5 | 156.7 | 161.8 |
| sleep_current | at most 1 uA | 0.1696 | 0.2259 | 0.0003429 | 0.000417 | 0.03215 |
| reset_tracking | -15 to 15 % | -13.28 | -13.55 | 11.52 | 7.995 | -10.54 |
| leakage_mip | 5 to 14 mV | 9.39 | 6.955 | **0.1832 missed** | 8.28 | 8.105 |
| leakage_peaking | 0.7 to 1.3 us | 0.7827 | 1.207 | **0.6187 missed** | 0.8787 | 0.9587 |
| leakage_taken | printed, nA | 10 | 100 | 0 | 10 | 100 |
| powerup_settle | printed, us | 120 | 160 | 220 | 60 | 180 |
| supply_charge | printed, e- | -6376 | -6481 | -6389 | -6432 | -6440 |

- `baseline` at ff_hot_lowv did not run (exit 2): SIGNOFF ERROR: deck of bench baseline: there is no file bench/baseline.spice
- `baseline` at ff_hot_rchigh did not run (exit 2): SIGNOFF ERROR: deck of bench baseline: there is no file bench/baseline.spice
- `baseline` at ss_cold_rclow did not run (exit 2): SIGNOFF ERROR: deck of bench baseline: there is no file bench/baseline.spice
- `baseline` at tt_cold did not run (exit 2): SIGNOFF ERROR: deck of bench baseline: there is no file bench/baseline.spice
- `baseline` at tt_hot did not run (exit 2): SIGNOFF ERROR: deck of bench baseline: there is no file bench/baseline.spice

## Reading the table

- With `--corner`, signoff judges every row at the corner given, including the rows that the specification states at tt alone (`enc_typical`, `mip_typical`, `power`). These are printed here and not judged.
- The leakage rows fail at ss_cold_rclow. With 1 nA of DC leakage into `in`, `csa` collapses and the one-MIP pulse is 0.18 mV. The replica has too little headroom at ss, -20 C, as at ss_cold. The channel takes no leakage at all at this crossing and 10 nA at ff_hot_lowv and tt_cold.
- The `baseline` bench (stability of the baseline amplifier) was not written at the time of the run, so the `baseline_stability` row was not measured at any crossing.
- The thinnest margins of the rows that hold are the peaking times at ff_hot_rchigh (1.283 us, 1.3 % below the limit) and ss_cold_rclow (0.711 us, 1.5 % above it), and the reset tracking at ff_hot_rchigh (-13.55 % against 15 %).
- `powerup_settle` is the time after a 1 ms supply ramp with `pd` held low until the baseline stays within 3 mV and one MIP within 2 % of steady state. It is resolved to the 20 us spacing of the MIP probes. The channel needs 60 to 220 us here, against 40 us after a release of `pd`, so `pd` must be held high while the supply ramps unless a power-on trigger opens the wake window.
- `supply_charge` is the charge at `in` that a +1 mV step on the channel's `vdd` gives, about 1.6 MIP. Its sign is negative because the pulse has the opposite polarity to the signal.
