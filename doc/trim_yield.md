# Trim yield

The model's baseline at each trim code comes from the bias, shaper and buffer simulated at tt. Each draw adds an offset and an error to each DAC bit, with spreads taken from 30 transistor mismatch samples of the `trim` bench (the sigma of the untrimmed offset, and the sigma of one DAC unit from the steps that the search read), and the search of `gaspar/trim.py` then trims it. The spread of RF from 30 samples of the `reset` bench moves the model's one-MIP peak.

| quantity | value |
|---|---|
| draws (seed 20240601) | 2000 |
| offset sigma from 30 transistor samples | 5.89 mV |
| DAC unit sigma from the same samples | 0.314 mV |
| RF sigma from 30 transistor samples | 8.39 % |
| model untrimmed offset sigma | 5.93 mV |
| model draws within 3 mV after trim | 99.90 % (2 beyond) |
| chance that 30 such channels all pass | 97.0 % |
| model worst error after trim | 3.869 mV |
| transistor worst error after trim | 2.267 mV |
| model one-MIP peak, mean and sigma over RF | 7.622 mV, 0.012 mV |

![Model trim yield, lines from the model and points from transistors](trim_yield.png)

Transistor figures come from the extracted `gaspar_amp` and `gaspar_reset` (capacitance only) with the other leaves as schematics. The model's parameters come from block simulations of the same netlists at the same corner.

## Run

Made by `make trim-yield`, which ran these steps:

| step | result |
|---|---|
| trim_samples.status | `signoff sim bench/model/records.toml trim --corner tt --samples 30 -j 2`: exit 0, log build/records/trim_samples.txt |
| reset_samples.status | `signoff sim bench/model/records.toml reset --corner tt --samples 30 -j 2`: exit 0, log build/records/reset_samples.txt |
| trim_yield.status | `signoff sim bench/model/records.toml trim_yield --corner tt -j 1 --samples 0`: exit 0, log build/records/trim_yield.txt |
