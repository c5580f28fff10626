# Gaspar datasheet

Gaspar is one charge-sensitive readout channel for a silicon pixel or strip sensor, delivered as a hard macro on SKY130 at 1.8 V. A minimum ionising particle in a thin sensor leaves 4,000 e- (0.641 fC) on a 1 pF electrode. The channel integrates that charge on a 20 fF feedback capacitor, shapes it with a CR-RC of 1 us peaking time and drives the next stage's 1 pF input with a pulse of about 7.4 mV on a baseline of vdd/2 (tt, extracted core, results below). A 4-bit trim sets the baseline in production, and a serial register (`gaspar_cfg`) holds the code.

The feedback resistor is a chain of 20 subthreshold pfet units (MR) whose gate comes from a replica of the same unit, so RF follows N^2 UT / Ir over process, supply and temperature. MR's linear range is only about UT / RF, some 26 pA, so a leakage servo takes the sensor's DC leakage off `in`: an nfet sink (MLK) whose gate integrates the difference between `in` and `csa` with a time constant near 1 ms, so that a pulse barely moves it. In the channel the servo's input offset drives a DC current through MR, so RF and the reset's time constant vary from channel to channel far more than the reset's own spread. At the sf corner (slow nfet, fast pfet), cold and at low supply the replica's sink leaves saturation and RF rises well above N^2 UT / Ir.

The channel is meant for power-pulsed detectors. It sleeps below 1 uA between bunch trains and, without leakage, is back within 40 us of the release of `pd`.

The amplifier (`gaspar_amp`) and the reset (`gaspar_reset`) are drawn in Magic and every transistor figure below comes from their extracted layout (capacitance only), with the shaper, buffer and bias as schematics.

![gaspar_amp as drawn](gaspar_amp.png)

![gaspar_reset as drawn](gaspar_reset.png)

## Pins

| pin | direction | function |
|---|---|---|
| `in` | analog in | sensor electrode, DC-coupled, collects holes |
| `out` | analog out | shaped pulse, negative-going, baseline vdd/2, drives 1 pF |
| `iref` | bias in | 5 uA from the chip's bias DAC, flowing before `pd` is released |
| `pd` | digital in | power-down, active high |
| `trim3` .. `trim0` | digital in | baseline trim code from `gaspar_cfg`, 1000b at the nominal baseline |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |

The configuration register has its own pins, given in the README under "Configuration logic".

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| supply `vdd` | 1.71 | 1.8 | 1.89 | V |
| temperature | -20 | 27 | 85 | C |
| sensor capacitance | 0.5 | 1 | 2 | pF |
| DC leakage into `in` (see the usage rules) | 0 | | 1 | nA |
| reference current `iref` | | 5 | | uA |
| load at `out` | | 1 | | pF |
| `sclk` of `gaspar_cfg` | | | 10 | MHz |

The results are for a 1 pF sensor. ENC rises with the sensor capacitance as in the ENC record (`doc/enc_cin.md`), and at 2 pF the peaking time exceeds 1.3 us at slow, hot corners.

## Results

The figures come from `signoff run signoff/gaspar.toml` in `.ci/run` on a clean clone of b54c4de. Its verdict was SIGNOFF OPEN, because the four rows of the wake with leakage miss and are listed in `signoff/pending`. Every row of the specification is met. Transistor figures are from the extracted `gaspar_amp` and `gaspar_reset` (capacitance only) with the other leaves as schematics. The model rows come from the Python model (`gaspar/model.py`), whose parameters are block simulations of the same netlists at the same corner. The rows from `one-MIP peak, model` down are the project's own, and the stretch rows gate nothing.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ENC at 1 pF with no leakage (estimate from .noise) | at most 160 e- | 111.1 | 100.0 | 129.2 |
| ENC at typical (stretch) | at most 110 e- | 111.1, missed | | |
| core open-loop DC gain | at least 60 dB | 74.2 | 76.7 | 68.1 |
| charge-loop phase margin | at least 55 deg | 106.1 | 102.3 | 112.8 |
| baseline amplifier phase margin | at least 55 deg | 85.9 | 86.7 | 85.3 |
| one-MIP peak at `out` | 6 to 12 mV at tt, 5 to 14 mV | 7.44 | 6.55 | 8.32 |
| peaking time | 0.7 to 1.3 us | 0.959 | 1.131 | 0.807 |
| active power | at most 360 uW at tt | 164 | | |
| power-down current | at most 1 uA | 0.0020 | 0.0005 | 0.232 |
| baseline error 40 us after release | at most 3 mV | 0.18 | 0.32 | 0.23 |
| one-MIP error 40 us after release | at most 2 % | 1.12 | 0.45 | 0.30 |
| baseline after trim, 30 mismatch samples | at most 3 mV | worst 2.02 | | |
| baseline spread before trim (sigma) | printed | 7.15 mV | | |
| model against transistors, one-MIP peak | at most 5 % | 0.48 | 0.55 | 0.63 |
| charge INL to 80,000 e-, model (stretch) | at most 1 % | 0.14 | 0.23 | 0.21 |
| one-MIP peak, model | 6 to 12 mV at tt, 5 to 14 mV | 7.40 | 6.52 | 8.27 |
| peaking time, model | 0.7 to 1.3 us | 0.980 | 1.132 | 0.834 |
| reset resistance against N^2 UT / Ir | within 15 % | -3.7 | +13.9 | -13.1 |
| reset resistance spread of the reset alone, servo held off (sigma, 30 samples) | printed | 6.0 % | | |
| Vds of the replica's cascode MC | at least 4 UT | 18.3 | 30.1 | 8.7 |
| one-MIP peak with 1 nA into `in` | 5 to 14 mV | 7.48 | 6.60 | 8.38 |
| peaking time with 1 nA into `in` | 0.7 to 1.3 us | 0.963 | 1.131 | 0.811 |
| peaking time with 0.2 nA into `in` | 0.7 to 1.3 us | 0.963 | 1.131 | 0.807 |
| one-MIP peak with 0.2 nA against none | within 5 % | +0.10 | +0.16 | +0.19 |
| one-MIP peak with 1 nA against none | within 5 % | +0.59 | +0.76 | +0.71 |
| largest leakage that the one-MIP rows take | printed | 5 nA | 5 nA | 5 nA |
| wake baseline error with 0.2 nA | at most 3 mV | 4.51, missed | 2.64 | 1.72 |
| wake baseline error with 1 nA | at most 3 mV | 6.27, missed | 17.7, missed | 0.32 |
| wake one-MIP error with 0.2 nA | at most 2 % | 2.78, missed | 4.08, missed | 7.04, missed |
| wake one-MIP error with 1 nA | at most 2 % | 27.0, missed | reference MIP lost, missed | 25.4, missed |
| servo phase margin, slow state, 0.2 and 1 nA | at least 55 deg | 87.7, 77.9 | 87.3, 77.0 | 88.4, 80.1 |
| servo phase margin, fast state, 0.2 and 1 nA | at least 55 deg | 64.7, 59.2 | 67.5, 57.8 | 60.3, 59.6 |
| servo phase margin at 10 nA, slow and fast | printed | 22.0, 21.3 | 22.5, 20.5 | 28.5, 25.7 |
| 20 MIP against twenty one-MIP peaks, 0 and 1 nA | within 2 % | +0.65, -0.38 | -0.24, -1.58 | +1.87, +0.91 |
| `csa` above the cascode floor, 20 MIP with 1 nA | printed | 114.6 mV | 1.8 mV | 237.4 mV |
| recovery to 1 mV after 20 MIP, 0 and 1 nA | printed | 22.1, 22.5 us | 74.3, 72.6 us | 19.8, 20.0 us |
| switch junction charge, worst of 5 to 20 MIP, 0 and 1 nA, power-down | at most 1 % | 1.5e-6 | 2.6e-7 | 0.011 |
| junction charge of any core transistor, same cases | at most 1 % | 2.4e-6 | 2.6e-7 | 0.011 |
| settling after a 1 ms ramp with `pd` low | printed | not within 1 ms | not within 1 ms | 80 us |
| charge at `in` from a 1 mV `vdd` step | printed | -6,589 e- | -6,614 e- | -6,506 e- |

ENC is given with no leakage. With 1 nA into `in` the servo's sink adds its own shot noise, and the channel's ENC exceeds 160 e- at every corner, before the sensor's own shot noise.

## Main curves

![One MIP at out at the three corners and the output noise density at tt](pulse_noise.png)

![Release of pd at 0 us and one MIP 40 us later, at the three corners](wake.png)

![Charge sweep to 80,000 e-, model with transistor points](charge_sweep.png)

![ENC against sensor capacitance, model with transistor points](enc_cin.png)

![Trim yield over 2,000 model draws, with the transistor samples](trim_yield.png)

The charge sweep, the ENC against sensor capacitance and the trim yield are long records outside CI, each with its table and the command that made it in `doc/charge_sweep.md`, `doc/enc_cin.md` and `doc/trim_yield.md`.

## Configuration timing

`gaspar_cfg` shifts `sdi` in MSB first on the rising edge of `sclk`, and loads the trim register on the rising edge of `ld` while `sclk` is idle low. `sdo` changes on the falling edge of `sclk`, so blocks can be chained. `rst_n` sets the trim code to 1000b.

| parameter | from | to | min | unit |
|---|---|---|---|---|
| `ld` setup | last rising `sclk` edge | `ld` rising | 50 | ns |
| `ld` hold | `ld` rising | next rising `sclk` edge | 50 | ns |
| `sclk` period | | | 100 | ns |

The routed block has 28.8 ns of setup slack and 0.20 ns of hold slack at the worst of the slow and fast corners with a 5 % derate (routed layout, `flow` bench of the CI run above).

## Usage rules

- `pd` must be held high while the supply ramps. With `pd` low through a 1 ms ramp the wake window never opens, and the channel has not settled 1 ms after the ramp at tt and ss_cold (`powerup` bench, extracted core, CI run above). Releasing `pd` after the supply is up gives the 40 us wake above.
- `iref` must be flowing before `pd` is released, so the bias DAC stays on through power-down. If `iref` starts with the release, the 40 us wake does not hold.
- The supply must be quiet within the shaping time. A 1 mV step on `vdd` with a 100 ns edge puts about 6,600 e- into `in` (`supply` bench, extracted core, CI run above), which is 1.6 MIP, so the supply seen by the channel should be regulated and decoupled to keep such steps well below 20 uV, which is about one ENC.
- DC leakage into `in` from 0 to 1 nA is part of the operating range in steady state. With 1 nA the one-MIP peak moves by +0.59, +0.76 and +0.71 % at tt, ss_cold and ff_hot, and the one-MIP figures hold up to 5 nA at every corner (`leakage` bench, extracted core, CI run above). ENC is given with no leakage. With 1 nA into `in` the servo's sink adds its own shot noise, and the channel's ENC exceeds 160 e- at every corner, before the sensor's own shot noise.
- With leakage the wake is slower than 40 us. With 1 nA the MIP 40 us after release is 27 % off at tt and 25 % at ff_hot, and at ss_cold the servo has not taken the leakage 400 us after release (`wake` bench, extracted core, CI run above). Power pulsing with a leaky sensor must allow for this, or keep `pd` low between bunch trains. These rows are listed as open in `signoff/pending`.
- After a large charge the baseline needs time. After 20 MIP (80,000 e-) `out` is back within 1 mV of its baseline after 22.1 us at tt, 74.3 us at ss_cold and 19.8 us at ff_hot, and after 22.5, 72.6 and 20.0 us with 1 nA (`charge` bench, extracted core, CI run above).
- Large charges are linear to 20 MIP. The peak per MIP at 20 MIP is within +0.65, -0.24 and +1.87 % of one MIP at tt, ss_cold and ff_hot, and within -0.38, -1.58 and +0.91 % with 1 nA (`charge` bench, extracted core, CI run above). At ss_cold with 1 nA, 20 MIP takes `csa` to 1.8 mV above the amplifier's cascode floor, so larger charges there are compressed. No junction of a switch passes more than 0.011 % of the signal charge (`junctions` bench, extracted core, CI run above).
- The trim is set in production by reading `out` at each code and searching the code (`gaspar/trim.py`). The code is held through power-down, and `rst_n` returns it to 1000b.
