# Gaspar

Gaspar is one charge-sensitive readout channel for a silicon pixel or strip sensor, built as a hard macro on SKY130 at 1.8 V. It turns the 4,000 e- of a minimum ionising particle in a thin sensor (0.641 fC on 1 pF) into a shaped pulse of about 7.4 mV (tt, extracted core, results below) with a 1 us peaking time, on a baseline of vdd/2 that a 4-bit trim sets in production. It is meant for power-pulsed detectors, which put it to sleep between bunch trains (below 1 uA) and need it back within 40 us of release.

The channel collects holes, so the amplifier output steps down. Its technique is the replica-biased continuous reset: the feedback resistor MR is a chain of subthreshold pfet units whose gate comes from a replica MREP of the same unit, so RF follows N^2 UT / Ir over process, supply and temperature. A slow leakage servo (MLK on `in`) takes the sensor's DC leakage off MR. In the channel the servo's input offset drives a DC current through MR, so RF and the reset's time constant vary from channel to channel far more than the reset's own spread. At the sf corner (slow nfet, fast pfet), cold and at low supply the replica's sink leaves saturation and RF rises well above N^2 UT / Ir.

```
                 Cf 20 fF
             +-----||------+
             |  MR, 20 units in series (vg from the replica through Rf Cf)
             +---/\/\/\----+
             |             |          C1         R2
 in ---------+--[ amp ]----+-- csa ---||--+---/\/\/\---+-- sh --[ follower ]-- out
 (1 pF       folded cascode               |            |                      (1 pF,
  sensor)    pfet input, 40 uA           R1           C2                    baseline vdd/2)
                                          |            |
                                         vbl          vss
 iref, pd, trim[3:0] --> [ bias: mirrors, filtered gate lines, power-down,
                           vbl = vdd/2 - replica follower Vsg + trim ]
```

## Pins

| pin | direction | function |
|---|---|---|
| `in` | analog in | sensor electrode, DC-coupled |
| `out` | analog out | shaped pulse, baseline vdd/2, drives 1 pF |
| `iref` | bias in | 5 uA from the chip's bias DAC, flowing before `pd` is released |
| `pd` | digital in | power-down, active high |
| `trim3` .. `trim0` | digital in | baseline trim code, 1000b at the nominal baseline, out rising with the code |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |

## Results

The figures below come from the run `signoff run signoff/gaspar.toml` that `.ci/run` made on a clean clone of b54c4de on 2026-12-25. `gaspar_amp` and `gaspar_reset` are simulated from their extracted layout (capacitance only) and `gaspar_shaper`, `gaspar_buffer` and `gaspar_bias` from their schematics. `build/signoff/gaspar/spec/table.md` and `values.csv` hold the figures after any run. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, passives high) and ff_hot (ff, 1.89 V, 85 C, passives low). The model rows come from the Python model, whose parameters are block simulations of the same netlists at the same corner. The verdict of that run was SIGNOFF OPEN for `signoff/gaspar.toml`, because the four rows of the wake with leakage miss and are listed in `signoff/pending`, and SIGNOFF PASS for `signoff/core.toml`. Every row of the specification is met. `.ci/run` took 789 s on 8 cores. `signoff run --release` was not run on this version. The results are for a 1 pF sensor. ENC rises with the sensor capacitance as in the ENC record (`doc/enc_cin.md`), and at 2 pF the peaking time exceeds 1.3 us at slow, hot corners.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ENC at 1 pF with no leakage, see the usage rules (estimate from .noise) | at most 160 e- | 111.1 | 100.0 | 129.2 |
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

The rows from `one-MIP peak, model` down are the project's own. The logic and flow rows are met as well (0 failures and 0 unknown outputs in Icarus, 28.8 ns of setup slack, 0.20 ns of hold slack and 0 routing violations). `signoff run signoff/core.toml` in the same CI run passed DRC and LVS of both drawn cells, and the open-loop gain of the extracted amplifier alone was 68.1 dB at ff_hot, its lowest corner.

![One MIP at out at the three corners and the output noise density at tt, extracted core](doc/pulse_noise.png)

![Release of pd and one MIP 40 us later at the three corners, extracted core](doc/wake.png)

Every transistor bench but `trim` is also run outside CI at five crossings of the specification's ranges (`make crossings`, with `signoff sim` on `bench/crossings.toml`). Every row of the specification holds there. Of the project's own rows, the wake with leakage misses there as in CI, and 20 MIP is compressed at ss_cold_rclow, which `signoff/pending` lists. The figures and the run that made them are in `doc/crossings.md`, and the datasheet is `doc/datasheet.md`.

## Drawn core

`layout/gaspar_core.tcl` draws `gaspar_amp` and `gaspar_reset` in Magic from the kit's device generators, with straight wires and no router. `make layout` writes both into `build/layout/` and `make doc/gaspar_amp.png doc/gaspar_reset.png` redraws the pictures. No GDS is committed.

- `gaspar_amp`: M1 in 20 interdigitated fingers inside its guard ring, and the nfet sinks in one row with a dummy at each end.
- `gaspar_reset`: the filter, zero and wake resistors run across the full width at the foot, under the MIM capacitors, whose bottom plates on vss share one metal3 sheet. Above them lie the nfet row, with MLA in a well on `shift` and MSW in one on `csa` at its end, and one vdd well that holds every other pfet. The 20 MR units, MQ and the 18 MREP units share its top row, with a dummy at each end, and the 77 MC units fill the two rows below. Nets reach metal3 trunks at both sides, and every port is labelled where its trunk meets the top edge, except `hold` and `sink`, which the channel joins: their pins sit side by side at the servo rows, so that little wiring loads the servo's output.

`signoff/core.toml` (kind analog) holds the two drawn cells alone and checks DRC, LVS and the open-loop gain of the extracted amplifier, which `bench/core/openloop.spice` biases from the bias schematic and loads as the channel does.

| cell | size | device instances as extracted |
|---|---|---|
| `gaspar_amp` | 59.8 x 21.0 um | 39 |
| `gaspar_reset` | 98.8 x 137.4 um | 292 |

## Using it

From a fresh clone, on a machine with the tools below:

- `make` netlists the leaves, draws the core and runs the channel's main benches (pulse, noise, loop, openloop, reset, sleep) at the typical corner, printing each figure against its limit.
- `make test` netlists the leaves, runs the pytest tests and runs `signoff run` on each configuration in `signoff/`. This is what `.ci/run` calls.
- `make crossings`, `make charge-sweep`, `make enc-cin` and `make trim-yield` are the long runs outside CI. Each writes its table and plot into `doc/`.
- `make logic` and `make flow` run the configuration register's bench and its OpenROAD flow alone.

The channel has usage rules that come from the design reviews:

- `pd` must be held high while the supply ramps. With `pd` low the wake window never opens and the channel does not settle within 1 ms of the ramp at tt and ss_cold (`powerup` bench, extracted core, CI run above).
- `iref` must be flowing before `pd` is released, so the bias DAC stays on through power-down. If `iref` starts with the release, the 40 us wake does not hold.
- A 1 mV step on `vdd` with a 100 ns edge puts about 6,600 e- into `in` (`supply` bench, extracted core, CI run above), so the channel's supply must be regulated and decoupled.
- A leakage servo in `gaspar_reset` takes the sensor's DC leakage off `in`. The one-MIP figures hold with 1 nA at every corner, and up to 5 nA (`leakage` bench, extracted core, CI run above). With leakage the wake takes longer than 40 us (27 % off at tt with 1 nA, `wake` bench, extracted core, CI run above), and those rows are open in `signoff/pending`. ENC is given with no leakage. With 1 nA into `in` the servo's sink adds its own shot noise, and the channel's ENC exceeds 160 e- at every corner, before the sensor's own shot noise.

The project needs `signoff`, the sign-off command of this workplace, which judges every figure against the specification's limits in `signoff/gaspar.limits.toml` and `signoff/core.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints. It also needs ngspice 45, xschem, Magic and Netgen, Icarus Verilog, Yosys and OpenROAD with its flow scripts in `$FLOW_HOME`, the sky130A kit under `$PDK_ROOT`, and Python 3.11 with numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python packages and Icarus).

## Files

| folder | contents |
|---|---|
| `xschem/` | the five leaf schematics and symbols, and the scripts that type them out (`draw_*.py` with the shared writer `sheet.py`) |
| `netlist/` | `gaspar.spice`, the channel, with the wire loads of the straps between leaves |
| `layout/` | `gaspar_core.tcl`, the Magic script of the drawn core, and `picture.py` for its pictures |
| `bench/` | one ngspice deck for each bench, the shared fixtures in `bench/fixture/`, the core's deck in `bench/core/`, the logic bench in `bench/logic/`, the record benches in `bench/model/`, `crossings.toml`, and the block benches used while designing (`bench/block/`) |
| `gaspar/` | the channel model (`model.py` with its block decks in `blocks.py` and the records in `records.py`), raw-file reader, peak finder, noise integrator, ENC post-processing, trim search, plots |
| `rtl/` | `gaspar_cfg.sv`, the configuration register |
| `flow/` | the script, configuration and constraints of the OpenROAD flow |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | `gaspar.toml`, `core.toml`, the locked `gaspar.limits.toml` and `core.limits.toml`, and `pending` |
| `doc/` | the datasheet, `design_review.rst`, `failures.md`, `crossings.md`, the long records and the pictures |

The benches feed the channel as a chip would: the sensor is 1 pF with a 6.4 uA, 0.1 ns current pulse into `in`, `out` drives 1 pF, `iref` comes from a pfet mirror that stops at its compliance when the channel cuts it, `pd` and the trim bits come through 1 kOhm, and the channel's own `vdd` current is measured on its own source. ENC is an estimate from .noise: the rms output noise from 1 Hz to 1 GHz over the one-MIP peak of a transient of the same circuit, since ngspice's devices are silent in a transient. The phase margin comes from a Tian probe at `csa`, which keeps the loop's DC point and its loads.

## Configuration logic

The trim code is held by `gaspar_cfg` (`rtl/gaspar_cfg.sv`), a serial register of nine flip-flops whose `trim[3:0]` drive the channel's `trim3` .. `trim0`.

- A 4-bit shift register takes `sdi` MSB first on the rising edge of `sclk`, which runs at 10 MHz and idles low.
- The trim register copies the shift register on the rising edge of `ld`, with `sclk` idle, so `trim[3:0]` never shows a partial code.
- `sdo` comes from a flip-flop on the falling edge of `sclk`, which gives the next block in a daisy chain half a period of hold margin against clock skew. In a chain the code of the last block is sent first, and one `ld` loads every block.
- `rst_n`, asserted and released with `sclk` idle, sets the trim register to 1000b and clears the shift register and `sdo`, so no output is unknown after reset.

| pin | direction | function |
|---|---|---|
| `rst_n` | in | asynchronous reset, active low |
| `sclk` | in | serial clock, 10 MHz, idle low |
| `sdi` | in | serial data, MSB first |
| `ld` | in | loads the trim register on its rising edge |
| `sdo` | out | serial data to the next block, changes on the falling edge of `sclk` |
| `trim[3:0]` | out | trim code, 1000b after reset |

`ld` is timed against the rising edges of `sclk`. Both figures apply at each block's own pins, so in a chain they must hold for every block's `sclk`:

| parameter | from | to | min |
|---|---|---|---|
| `ld` setup | last rising `sclk` edge | `ld` rising | 50 ns |
| `ld` hold | `ld` rising | next rising `sclk` edge | 50 ns |

The logic bench (`bench/logic/`, `make logic`) runs the RTL in Icarus against a reference model of its own: the reset, the load of 0101 at the minimum setup and hold, 1000 random codes with random setup, hold and `ld` width, and two chained blocks with the second `sclk` 1, 5, 20 and 40 ns late. It prints `failures` and `reset_unknowns`, both 0 in `signoff sim` of the `logic` bench. The planted fault `tests/faults/sdo_on_rising_edge.patch` takes `sdo` from the rising edge, and the chained runs catch it.

`make flow` (`flow/run.sh`) takes `gaspar_cfg` through the stock OpenROAD flow on the sky130hd platform, from synthesis to detailed routing, on a 40 x 40 um die in build/flow. `sclk` is constrained at 100 ns. `ld` is a second clock with the same period and phase and no clock group of its own, so the shift register is timed into the trim register with a full period of setup and a hold check at coincident edges, which is stricter than the load timing above. Port delays are 20% of the period from the mean clock arrival, and 5% derates apply early and late to cells and nets. The flow repairs at the slow and fast corners together (ss_100C_1v60 and ff_n40C_1v95, which bracket the channel's supply and temperature range). OpenSTA then times each corner of the routed layout in a session of its own, with the parasitics that OpenRCX extracts using the platform's rules, which are nominal at both corners. The run of `signoff sim signoff/gaspar.toml flow` gave the following figures from the routed layout, with 0 violations after detailed routing:

| corner | setup slack | hold slack |
|---|---|---|
| ss_100C_1v60 | 28.761 ns | 0.655 ns |
| ff_n40C_1v95 | 29.581 ns | 0.198 ns |
