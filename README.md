# Gaspar

Gaspar is one charge-sensitive readout channel for a silicon pixel or strip sensor, built as a hard macro on SKY130 at 1.8 V. It turns the 4,000 e- of a minimum ionising particle in a thin sensor (0.641 fC on 1 pF) into a shaped pulse of about 8 mV with a 1 us peaking time, on a baseline of vdd/2 that a 4-bit trim sets in production. It is meant for power-pulsed detectors, which put it to sleep between bunch trains (below 1 uA) and need it back within 40 us of release.

The channel collects holes, so the amplifier output steps down. Its technique is the replica-biased continuous reset: the feedback resistor MR is a chain of subthreshold pfet units whose gate comes from a replica MREP of the same unit, so RF follows N^2 UT / Ir over process, supply and temperature.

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
| `iref` | bias in | 5 uA from the chip's bias DAC |
| `pd` | digital in | power-down, active high |
| `trim3` .. `trim0` | digital in | baseline trim code, 1000b at the nominal baseline, out rising with the code |
| `vdd`, `vss` | supply | 1.71 to 1.89 V |

## Results

The figures below come from the schematic (no layout is drawn yet), from the run `signoff run signoff/gaspar.toml` that `.ci/run` made on a clean clone on 2026-12-24; `build/signoff/gaspar/spec/table.md` and `values.csv` hold them after any run. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.71 V, -20 C, passives high) and ff_hot (ff, 1.89 V, 85 C, passives low). The verdict of that run was SIGNOFF OPEN: every row below is met, and the rows of the model, the logic and its flow are not built yet (`signoff/pending`).

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ENC at 1 pF (estimate from .noise) | at most 160 e- | 104.6 | 93.5 | 122.5 |
| ENC at typical (stretch) | at most 110 e- | 104.6 | | |
| core open-loop DC gain | at least 60 dB | 74.2 | 76.7 | 68.1 |
| charge-loop phase margin | at least 55 deg | 110.0 | 104.3 | 118.2 |
| one-MIP peak at `out` | 6 to 12 mV at tt, 5 to 14 mV | 8.34 | 7.24 | 9.53 |
| peaking time | 0.7 to 1.3 us | 0.959 | 1.127 | 0.811 |
| active power | at most 360 uW at tt | 159 | | |
| power-down current | at most 1 uA | 0.0018 | 0.0003 | 0.232 |
| baseline error 40 us after release | at most 3 mV | 0.05 | 0.40 | 0.33 |
| one-MIP error 40 us after release | at most 2 % | 0.20 | 0.34 | 0.12 |
| baseline after trim, 30 mismatch samples | at most 3 mV | worst 2.30 | | |
| baseline spread before trim (sigma) | printed | 6.47 mV | | |
| reset resistance against N^2 UT / Ir (own row) | within 15 % | -1.5 | +11.5 | -13.5 |

![One MIP at out and the output noise density, schematic at tt](doc/pulse_noise_tt.png)

Every bench but `trim` is also run outside CI at five crossings of the specification's ranges (`make crossings`, with `signoff sim` on `bench/crossings.toml`). The figures and the run that made them are in `doc/crossings.md`.

## Using it

From a fresh clone, on a machine with the tools below:

- `make` netlists the leaves and runs the channel's main benches (pulse, noise, loop, openloop, reset, sleep) at the typical corner, printing each figure against its limit.
- `make test` netlists the leaves, runs the pytest tests and runs `signoff run` on each configuration in `signoff/`. This is what `.ci/run` calls.

Long records are make targets of their own and are not part of CI.

The project needs `signoff`, the sign-off command of this workplace, which judges every figure against the specification's limits in `signoff/gaspar.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is listed in `signoff/pending`, which CI prints. It also needs ngspice 45, xschem, the sky130A kit under `$PDK_ROOT`, and Python 3.11 with numpy, scipy, matplotlib and pytest (`.ci/run` installs the Python packages).

## Files

| folder | contents |
|---|---|
| `xschem/` | the five leaf schematics and symbols, and the scripts that type them out (`draw_*.py` with the shared writer `sheet.py`) |
| `netlist/` | `gaspar.spice`, the channel, with the estimated wire loads of the nets between leaves |
| `bench/` | one ngspice deck for each bench, the shared fixtures in `bench/fixture/`, and the block benches used while designing (`bench/block/`) |
| `gaspar/` | raw-file reader, peak finder, noise integrator, ENC post-processing, trim search |
| `tests/` | pytest tests and their inputs in `tests/cases/` |
| `signoff/` | `gaspar.toml`, the locked `gaspar.limits.toml`, and `pending` |
| `doc/` | `design_review.rst` and `failures.md` |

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
