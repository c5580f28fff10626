# Design failures

Each entry is a failure met while designing, with its cause and its fix. Figures name the bench and corner that gave them and come from the schematic unless said otherwise.

## Replica unit of pfet_01v8 has no headroom at ss_cold

- **Failed:** MREP built from pfet_01v8 W0.42 L0.5 units (20 in parallel at 10 nA) needs Vsg = 0.87 V at ss_cold, where `csa` sits near 1.06 V, so the replica node and the Ir sink are left at about 0.19 V with no compliance. Measured by a device sweep at tt, ss_cold and ff_hot (0.70, 0.87 and 0.52 V).
- **Cause:** the standard-threshold pfet at 0.5 nA a unit is deep in weak inversion with a threshold near 0.9 V at -20 C and ss.
- **Fix:** MR and MREP use one unit of pfet_01v8_lvt W0.42 L2 (Vsg 0.41, 0.65 and 0.135 V at the three corners for 20 in parallel at 10 nA). The unit rule (one device, N in series and N in parallel, no m=) is kept.

## Shaper resistor sized from a wrong sheet-resistance estimate

- **Failed:** the first cut of `gaspar_shaper` with 150 um units peaked at 0.842 us at tt (bench `bench/block/shaper_pulse.spice`), against the 0.965 us centre.
- **Cause:** the estimate R = 589 + 386 L/0.35 Ohm used for the first sizing is about 10% low. Measured at tt, res_high_po_0p35 is 0.96 kOhm plus 995 Ohm per um.
- **Fix:** units of L = 170.8 um (170.9 kOhm), six for R1 and twelve for R2, which brings the tt peak to 0.965 us.

## Peaking time at the crossings outside 0.7 to 1.3 us on the shaper bench

- **Failed:** with its peak at 0.965 us at tt on an ideal `csa` source, `bench/block/shaper_pulse.spice` gave 1.302 us at ff_hot_rchigh (ff, 1.89 V, 85 C, passives high) and 0.694 us at ss_cold_rclow (ss, 1.71 V, -20 C, passives low).
- **Cause:** the kit's RC product moves by x1.374 and x0.710 at these crossings, not the x1.33 and x0.73 that the budget assumed, so a pure CR-RC peak spans a ratio of 1.876 against the 1.857 that the limits allow.
- **Fix:** in the channel about 0.18 us of the peaking time comes from the core (see below), which does not scale with the passives, so the spread is narrower. The shaper unit is set so that the two crossings have equal margins in ratio: the `pulse` bench, run outside CI with `python3 -m gaspar.run`, gives 0.959 us at tt, 1.283 us at ff_hot_rchigh and 0.711 us at ss_cold_rclow.

## Core gain below the limit at ff_hot

- **Failed:** the first folded cascode gave 57.3 dB at ff_hot and 64 dB at tt (`bench/block/amp_openloop.spice`).
- **Cause:** M1's output conductance loads the folding node directly.
- **Fix:** an input cascode M5 (pfet W40 L0.5, gate on `vbp`) between M1 and the folding node, and M1 at L0.18 instead of L0.15, which leaves M4 its headroom at ff_hot. The channel's `openloop` bench now gives 74.2, 76.7 and 68.1 dB at tt, ss_cold and ff_hot. The 75 dB design target is still missed at tt and ff_hot; the 60 dB limit is met.

## Replica resistance far from N^2 UT / Ir

- **Failed:** with MREP as a plain diode, RF was 41%, 68% and 18% above N^2 UT / Ir at tt, ss_cold and ff_hot (`bench/block/reset_rf.spice`).
- **Cause:** in the kit's subthreshold model the current keeps rising with Vds, so the diode, at 0.16 to 0.66 V of Vds, carries 1.2 to 1.6 times the current that an MR unit has at Vds = 0.
- **Fix:** 55 more units of the same device (MC) between the MREP drains and `ir`, with their gates on `ir`, hold MREP near 2 UT of Vds. A single wide MC fell in another model bin and did not track.

## Source switch of the replica leaked in power-down

- **Failed:** with MSW as pfet_01v8_lvt W4 L0.35, the reset alone drew 409 nA at ff_hot with `pd` high.
- **Cause:** subthreshold leakage of the short lvt switch.
- **Fix:** W4 L1 with its body on `csa`; at W4 L2 with the body at vdd it dropped 4 mV at ss_cold, where `csa` is only 0.8 V.

## Cf 10% small

- **Failed:** a 3.16 um square MIM gave 18 fF instead of 20 fF.
- **Cause:** the kit's model adds a width offset that the symbol's area formula leaves out (2 fF/um^2 times (W + 0.15)^2).
- **Fix:** W = L = 3.01 um.

## Bias lines: currents, offsets and settling

- **vbn units 6% low:** the vbn diode sat at 0.74 V of Vds against the sink's 0.3 V. The diode is now cascoded by a replica of M3, so its Vds is the folding node's.
- **Baseline 5.6 mV high:** the follower replica was fed by two `vbp` units in series, which is not half a unit. One unit now feeds two replica units, the buffer's ratio.
- **Baseline amplifier offset up to 3.8 mV:** its pair's drains followed `vbl`, which spans 0.36 to 0.86 V over corners. Cascodes with their gates on `vbl` hold the pair at equal Vsd.
- **Tap 1.4 mV high at code 1000b:** DIBL of the DAC's feed device. The feed is stacked.
- **vbn 17 mV low 40 us after release:** the wake window closed before the 20 pF filter capacitor had charged. Seven boost units at the same current density now charge it during the window.
- **Open:** `vbl` and the tap take about 2.5 us after release, against about 1 us budgeted, because the DAC gate line slews on 0.2 uA.

## ENC 162 e- at tt in the first channel

- **Failed:** the first whole channel gave 162 e- at tt (`noise` bench), against the 160 e- limit and an 85 e- budget.
- **Cause:** a breakdown of the .noise contributions showed 44% of the output noise power from the `vbp` line (its 20 feed units, the reference diode and the bench's mirror, unfiltered into the load M4 and the follower source) and 31% from the folding sink, three quarters of it 1/f of the 4 um^2 units.
- **Fix:** `vbp` is filtered by 5 MOhm and 4 pF to vdd and bypassed during the wake window, and the sink units are W4 L4 (same W/L, four times the area). ENC was then 104, 93 and 136 e- at tt, ss_cold and ff_hot (`signoff sim`, one corner at a time); the final figures are in the README.

## Peaking time 1.143 us in the channel

- **Failed:** with the shaper tuned to 0.965 us on an ideal `csa` source, the channel peaked at 1.143 us at tt (`pulse` bench).
- **Cause:** the core's closed-loop output resistance, about 100 kOhm, in series with C1, and the 100 ns rise of `csa` (DR10 estimated 0.05 to 0.09 us).
- **Fix:** the shaper resistor unit was shortened to 140.2 um, which gives 0.959 us at tt in the channel.

## Low phase margin while waking at ff_hot

- **Failed:** with `vg` at vss, as C_f holds it at release, `bench/block/amp_loop.spice` gave 29 deg at ff_hot (72 and 91 deg at tt and ss_cold); with the wake switch added and `vg` still at vss, 31 deg.
- **Cause:** MR fully on is 1.65 MOhm at ff_hot, and the distributed gate capacitance of the 20-unit chain makes a notch near 5 MHz. More poly in series with the wake switch made it worse (15 to 24 deg), through the poly's own spread capacitance.
- **Fix:** the 1 uA window sink on `ir` keeps `vg` about 0.25 V below its final level while waking, so MR is near 10 MOhm rather than fully on. In the wake-window state the loop has 77, 116 and 75 deg at tt, ss_cold and ff_hot.

## Bench faults met while writing the benches

- **Trim bench without bias:** the trim search read 0.638 V at every code because the reference source in `gaspar/trim.py` pushed its 5 uA the wrong way, so the bias DAC stand-in was off. The source now sinks the current from the mirror's diode.
- **Reset resistance with `vg` following:** an AC test at 1 mHz across the whole channel gave 0.765 GOhm at tt (-19%), because `csa` moved with the test current and `vg` followed it through the replica, which a 1 us pulse never sees. The `reset` bench now holds `csa` at the corner's DC level and drives `in`, with Ir from the bias block.
- **Duplicate device name:** the first bias netlist stopped ngspice with "device already exists", because MND1 was used twice. Renamed.
- **Parameters in .control:** ngspice does not expand `{vdd}` inside `.control`, and a `meas` result is lost once `op` switches plots. The decks measure `v(vdd)` instead, and values that another analysis would hide are kept in `set` variables or read back from their own plot (`op1.intended` in `bench/reset.spice`).
- **Loop probe sign:** the first combination of the Tian probe's two runs gave a return ratio near 0.54 on a circuit whose return ratio is 5. Checked against an analytic single-pole loop, the current ratio is taken as the driver side over the load side, which gives the known answer.

## Channel did not wake within 40 us

- **Failed:** with MR fully on as the only path, the `wake` bench gave a MIP error of 2.7% at tt, 4.0% at ff_hot (with a 7.1 mV baseline error), and no pulse at all at ss_cold, where `in` was still 0.24 V above its level 40 us after release.
- **Cause:** while `in` is above its level, the core holds `csa` near vss, so the MR units nearest `csa` see almost no Vsg and `in` discharges at about 25 nA. At ss_cold MR fully on is 84 MOhm in any case.
- **Fix:** a wake switch MWK (pfet_01v8_lvt W0.42 L0.5) with 2 MOhm of poly in series joins `in` to `csa` while the bias's wake window is open, and opens slowly afterwards (its gate is charged through four W0.42 L20 pfets into 1 pF), so no charge step reaches `in`. `in` now settles within about 3 us of release at every corner.

## Replica node held high after release

- **Failed:** `vg` stayed high for about 200 us after release.
- **Cause:** while the bias came up, `csa` rose to 1.7 V (vbp arrives before vbn) and charged `ir` and C_f to about 1 V, which the 10 nA of Ir takes a long time to pull back.
- **Fix:** 1 uA more into the `ir` sink during the wake window, and R_f shorted until the wake switch opens. `ir` then sits below its final level when the window closes, and the replica pulls it up.

## Slow drift at ff_hot after the vbp bypass opened

- **Failed:** at ff_hot `in` drifted by 19 mV over 200 us after release.
- **Cause:** the pull-up MPU2 on the filtered `vbp` leaked about 10 nA through the 5 MOhm filter resistor, so `vbp` sat 53 mV above the diode and moved when the bypass opened.
- **Fix:** MPU2 is W0.42 L2. This also restored `vbp` and `vcasn` to their intended levels at ff_hot, and ENC there fell from 136 to 122 e-.

## Reset tracking above 15% at ss_cold

- **Failed:** the `reset` bench gave RF 16.9% above N^2 UT / 10 nA at ss_cold, with +3.4% at tt and -9.3% at ff_hot.
- **Cause:** about 2 points come from the Ir sink at the edge of its compliance (`ir` at 0.12 V, 9.46 nA); with an ideal 10 nA the block bench still gives +10.9% at ss_cold, so the rest is the replica's own tracking error over temperature in the kit's subthreshold model. Ir was also 3% low at tt (9.71 nA).
- **Fix:** the Ir chain is 19 reference units instead of 20 (10.5 nA nominal), which centres the spread: -1.5%, +11.5% and -13.5% at tt, ss_cold and ff_hot. The tracking error over temperature itself is not reduced.

## Slow settling after power-on with pd low

- **Failed:** the `powerup` bench (vdd, the bench supply and the reference ramped over 1 ms, `pd` low throughout) settles 200, 220 and 120 us after the ramp at tt, ss_cold and ff_hot, and 60 to 220 us at the crossings (`signoff sim`, one corner at a time). 40 us after the ramp the baseline is 3.94, 9.52 and 3.76 mV off. At ss_cold the MIP is 51 % small 140 us after the ramp, while `csa` dips to 0.45 V.
- **Cause:** with `pd` low, `dly` follows vdd, so the wake window never opens. The ramp ends with `csa` at 1.62 V and `vg` at 1.30 V at tt, and without the window's 1 uA sink and the short across R_f, `vg` comes back only on Ir into C_f (10.5 nA into 2 pF, about 5 mV/us), which takes 100 to 150 us.
- **Fix:** none in the circuit yet. `pd` must be held high while the supply ramps, as the `wake` bench does, or a power-on trigger must start the window. The settle time is printed at every corner as `powerup.settle_us`.

## Leakage rows missed at ss_cold_rclow

- **Failed:** at the crossing ss_cold_rclow (ss, 1.71 V, -20 C, passives low) the `leakage` bench with 1 nA into `in` gives a one-MIP pulse of 0.18 mV and a peaking time of 0.62 us (`make crossings`, schematic at 8ac7d69). Every other row held at the five crossings.
- **Cause:** the same as at ss_cold: `vg` sits at the edge of the Ir sink and MR's subthreshold current saturates below 1 nA, so `csa` collapses.
- **Fix:** open. It goes with the replica's headroom at ss_cold, after which `make crossings` is run again.

## Channel collapses with 1 nA of sensor leakage at ss_cold

- **Failed:** with 1 nA of DC leakage into `in` the one-MIP pulse at ss_cold was 0.18 mV (`leakage` bench, schematic as built). tt took 50 nA and ff_hot 10 nA.
- **Cause:** MR and the replica had their bodies at vdd, so the replica needed 0.68 V of Vsg at ss_cold and `vg` sat at 0.105 V, at the edge of the Ir sink. MR's chain saturates near UT / RF (about 26 pA), so leakage must pull `vg` about 0.15 V further down, which the sink cannot follow.
- **Fix:** MR's body is moved to a well at the level of `in`, and MREP, MC and MSW to `csa`, which removes about 0.2 V of back bias. `vg` now sits at 0.27 V at ss_cold with the units below.

## Pulse shortened by MR's well on in

- **Failed:** with MR's body tied straight to `in` (and MREP and MC on `csa`) the peaking time at ff_hot was 0.663 us and the ss_cold MIP 6.17 mV (`signoff sim`, `pulse`-type bench). With the unit lengthened to L8 the tt MIP fell to 5.3 mV. Moving MREP and MC onto `in` as well gave a 1.9 mV MIP.
- **Cause:** `vg` follows `csa` through the replica and R_f C_f, so MR's gate-to-body capacitance (about 30 fF at L2) and its junctions act as feedback capacitance from `csa` into `in`. An AC run of the channel showed 56 fF of effective feedback at 1 kHz and 0.35 GOhm in the shaping band, against 24 fF and 0.95 GOhm with `vg` held by a large bench capacitor. On `in`, the replica's own gates (about 0.2 pF) coupled `ir` straight into the input.
- **Fix:** MR sits in its own n-well on net `well`, tied to `in` through five MR units (MWT, about 250 MOhm), so the well follows `in` at DC and is quiet over the pulse. The pulse at 0 nA is back near the figures as built.

## RF 42% low at ff_hot after the body move

- **Failed:** the `reset` bench gave RF -7.7%, +2.1% and -42.3% from N^2 UT / 10 nA at tt, ss_cold and ff_hot with the body move and the L2 unit.
- **Cause:** with no back bias the lvt unit needs only 41 mV of Vsg at 0.5 nA at ff_hot (1.3 UT). MC then has 15 mV of Vds and leaves saturation, MREP's Vds drops from about 1.8 UT to 0.8 UT, and the replica carries a smaller fraction of the unit's saturation current. MREP and MC already had equal back bias as built, so the shift is not a change of the stack ratio.
- **Fix:** the unit is W0.42 L8 (Vsg 110 mV at ff_hot). L4 gave -1.5%, +14.2% and -24%. MC is 62 units, which centres the spread: +1.0%, +13.9% and -14.2% (with MWS below). The margin at ss_cold and ff_hot is about 1 point. The longer unit raises ENC at tt from 104.6 to 117.6 e-, so the stretch row at 110 e- is missed (the 160 e- row holds at 136.9 e- at ff_hot), because the chain's distributed capacitance is four times larger.

## Leakage response with MR's well on csa

- **Failed:** with the quiet well tied to `csa` instead of `in`, 1 nA gave a peaking time of 0.60 us at ff_hot and 0.71 us at tt, and 0.67 us at ff_hot even with `vg` held.
- **Cause:** with the body at `csa`, which sits 0.14 to 0.19 V below `in` under leakage, the units at the `in` end are forward body biased and the chain does not saturate (about 0.4 GOhm in band at 1 nA).
- **Fix:** the well is tied to `in`.

## vg follows csa within the pulse under leakage

- **Failed:** with the well tied to `in` and 2 pF on `vg` only, 1 nA gave a peaking time of 0.553 us at ff_hot (L8) and 0.663 us (L2).
- **Cause:** with MR saturated by the leakage its small-signal current is set by `vg` alone (gm = I_L / n UT, near 30 nS at 1 nA), and `vg` followed `csa` with one pole near 30 kHz, so `csa` rang back within 3 us.
- **Fix:** 2 pF on `ir` and 2 pF on `vg`, which gives two poles. 1 nA now gives 7.66, 6.70 and 8.67 mV with 0.863, 1.007 and 0.743 us at tt, ss_cold and ff_hot.

## One-MIP error after wake above 2%

- **Failed:** with the reset above, the `wake` bench gave MIP errors of 3.31%, 3.11% and 4.23% at tt, ss_cold and ff_hot (the baseline held at 0.94, 1.08 and 0.60 mV). 40 us after release `vg` was still 0.1 V below its final level and `csa` 0.1 V below `in`.
- **Cause:** `vg` rises by 0.15 to 0.3 V after the wake window, and MR's gate-to-well capacitance (about 0.17 pF at L8) couples that rise into the well, whose charge then flows through MWT into `in`. MR must carry it to `csa`, which acts like a hit of tens of MIPs and holds `csa` low, and with it `vg`. The larger gate capacitance of the L8 replica also slows the replica loop (about 24 us against 9 us as built).
- **Attempts:** MWS, a switch that ties the well to `csa` until `wake` has ramped up: 3.20%, 1.71% and 2.86%. MWS with the 1 uA window sink removed: 1.94% at ss_cold, 2.88% at ff_hot. Well tied to `csa` throughout: 4.8%, 4.2% and 4.9%. Without the 2 pF on `ir`: 8.0% at tt and 9.2% at ff_hot.
- **Fix:** the unit is back at W0.42 L2, which cuts MR's gate-to-well capacitance to about 40 fF, and MC is kept saturated at ff_hot by a level shift (see the entries below, the last one closes this). `wake` gives 0.55 %, 0.54 % and 0.04 % at tt, ss_cold and ff_hot (baseline 0.20, 0.52 and 0.07 mV), `signoff sim` on the schematic, one corner at a time.

## Baseline amplifier tail in triode at ss_cold

- **Failed:** the tail MOT, a `vbp` unit W2 L2, had 0.128 V of Vsd against 0.274 V of Vdsat at ss_cold. A first resize to an eighth of the current density (four W4 L2 units on a W4 L2 diode fed with 1 uA) left 0.106 V against 0.108 V, because the lvt pair W8 L2 still needed 0.75 V of Vsg. A pair of W16 L1 then cut the loop gain at ff_hot to 36 dB, because the cascodes MOC held the pair's drains too high.
- **Cause:** the pair's common mode sits at vdd/2, so the tail keeps only vdd/2 minus the pair's Vsg at 1.71 V.
- **Fix:** MOT at an eighth of the line's current density, the pair W16 L1 (the old gate area, at a quarter of the current density) and MOC W40 L0.5. The `baseline` bench prints Vsd against Vdsat: 0.416 V / 0.121 V at tt, 0.204 V / 0.108 V at ss_cold and 0.644 V / 0.135 V at ff_hot. The loop gain is 49, 43 and 43 dB, with 86, 87 and 85 degrees of margin.

## Leakage peaking time at ss_cold_rclow

- **Failed:** with the reset above, the crossing ss_cold_rclow (ss, 1.71 V, -20 C, passives low) gives 8.95 mV but 0.643 us with 1 nA into `in` (`signoff sim`, `leakage` bench). Without leakage the peaking time there is 0.731 us.
- **Cause:** the pulse is already the shortest there, and leakage shortens it by about 12%, as at ff_hot.
- **Fix:** open.

## Row-end dummies of the reset array kept by LVS

- **Failed:** LVS of the drawn `gaspar_reset` counted 36 pfet_01v8_lvt classes against 30 in the schematic. The dummies at the row ends had their gates on the well net and both strips on the net of the neighbouring strip.
- **Cause:** LVS drops a dummy only when all its terminals sit on one net.
- **Fix:** each dummy has its gate on the net of its strips, so it is off and dropped.

## MIM caps of the reset packed at the capm spacing

- **Failed:** DRC (capm.2b, capm.4, via3.1 and met3.3d among others) with CFLT1, CFLT2, CIR1 and CIR2 placed 0.84 um apart under one shared metal3 sheet.
- **Cause:** the generator draws the bottom-plate contact column 1.66 um beyond the capm, so it landed on the next cap's capm, and the bottom plates of separate caps must be 1.2 um apart.
- **Fix:** every cap keeps its own plate, 1.2 um from the next, and drops its bottom plate to the p-tap ring on its own.

## Diffusion too far from a tap in the csa well

- **Failed:** Magic's LU.3 (p-diffusion within 15 um of an n-tap) in the middle rows of the `csa` well, whose only taps were in its ring.
- **Cause:** ten rows at a 3 um pitch put the middle rows 16 um from the ring.
- **Fix:** an n-tap line runs in the channel under every fourth row.

## Short unit with the replica as built

- **Failed:** with the unit back at W0.42 L2 (MC 55, the wells, MWS and the 2 pF on `ir` and on `vg` kept) RF was -7.8 %, +2.0 % and -42.4 % from N^2 UT / 10 nA at tt, ss_cold and ff_hot (`reset` bench, schematic). `wake` gave 0.58 %, 1.68 % and 0.002 %, and 1 nA of leakage 8.01, 6.92 and 8.87 mV at 0.907, 1.063 and 0.755 us.
- **Cause:** as in "RF 42% low at ff_hot after the body move": MC's drain is its gate, so its Vds is its Vsg, about 15 mV at ff_hot.
- **Fix:** a level shift puts the gates of MREP and MC above MC's drain. With an ideal 0.1 V shift and MC 75 the spread was -1.4 %, +8.5 % and -15.1 %, and ss_cold still took 2 nA, because `vg` at 1 nA (0.156 V) leaves the sink just above vss.

## Level shift from a follower on its own source and sink

- **Failed:** a pfet follower from `ir` into a diode fed by a `vbp` source and drained by a `vbn` sink gave 128, 104 and 77 mV at ss_cold, tt and ff_hot, the wrong way round. With the sink built of four nfet_01v8 W0.42 L20 in series the operating point failed at ss_cold (gmin and source stepping both fail); W0.42 L8 units converge.
- **Cause:** the two currents come from different mirrors, so their ratio, and with it the shift, moves over the corners, and the follower alone would shift by its own Vsg (0.53 V at ss_cold). The L20 failure was not traced further.
- **Fix:** a pair MLA MLB on one tail with an nfet mirror, so both carry the same current and the shift is the difference of their Vsg at a density ratio of 9 (0.118 V at tt, ss_cold and ff_hot).

## Wake with the level shift in the replica loop

- **Failed:** with the pair on a 1 uA tail, CIR on `ir` and MC 85, `wake` gave 2.38 % at ss_cold and 1.96 % at ff_hot, with RF at +10.6 %, +0.7 % and -12.3 %; with a 40 nA tail, 27.9 % at tt.
- **Cause:** while MFB holds CFLT on `irg`, `irg` lags `ir`, so the replica charges `ir` up towards `csa` (1.30 V at ff_hot against 1.17 V at rest) and only Ir (10.5 nA into 2 pF) brings it back.
- **Fix:** during the wake hold MLX cuts the tail and MLD shorts `irg` to `ir`, so the replica drives its own gate, as an unshifted one does, with CIR on `irg`; 0.3 pF (CIRD) stays on `ir` to damp the loop through the shift. When `wakeb` falls the shift takes over and `irg` moves by a few mV. On the schematic (`signoff sim`, one corner at a time) RF is +0.7 %, +10.6 % and -12.4 % at tt, ss_cold and ff_hot, `wake` 0.55 %, 0.54 % and 0.04 %, 1 nA of leakage 8.02, 7.00 and 9.23 mV at 0.903, 1.075 and 0.771 us (largest leakage 20, 1 and 10 nA), and ENC 110.5, 99.4 and 128.8 e-, so the stretch row at 110 e- is missed by 0.5 e- at tt. Ten MIPs with 1 nA of leakage overshoot once at tt, by about 20 % of the excursion of `csa`, before they settle within 30 us; the L8 design settled there without overshoot. Over 30 mismatch samples at tt RF spans -5.9 % to +20.9 % (sigma 6.7 %), with 4 samples outside 15 %.

## Leakage peaking time at ss_cold_rclow with the short unit

- **Failed:** with the reset above, 1 nA into `in` at ss_cold_rclow (ss, 1.71 V, -20 C, passives low) gives 9.49 mV at 0.679 us (`signoff sim`, `leakage` bench, schematic). Without leakage the peaking time there is 0.707 us. At ff_hot_rchigh the figures are 6.84 mV at 1.199 us, and 7.04 mV at 1.267 us without leakage.
- **Cause:** as before, leakage shortens the shortest pulse by about 4 %. With the core extracted and the wake repair below, the shortening grew to 15 % (0.619 us against 0.731 us without leakage, `make crossings`), because `irg` now carries no capacitor of its own and follows `csa` through the gate capacitance of MREP and MC (and 67 fF of wiring), so `vg` follows further within the pulse.
- **Attempts:** on the schematic at ss_cold_rclow, 2 pF back on `irg`: 0.679 us, but `wake` at tt rose to 1.89 %. CFLT doubled to 4 pF: 0.687 us. R_f doubled to 5 MOhm: 0.687 us on the schematic and 0.627 us extracted (`signoff sim bench/crossings.toml leakage --corner ss_cold_rclow`). R_f stays at 5 MOhm, which moves the extracted peaking time with 1 nA at ff_hot from 0.715 us to 0.727 us.
- **Fix:** open. The row at the crossing stays listed with its best figure, 0.627 us extracted.

## Power-up with pd low does not settle at tt

- **Failed:** the `powerup` bench gives no figure at tt, because the reference MIP 1 ms after the ramp is 0 mV, and 120 us at ss_cold and 52 us at ff_hot (schematic). The schematic at 7981603 gives 920 us at tt on the same bench.
- **Cause:** with the window never opened, `csa` stays at vdd and the replica holds `vg` near 1.54 V, so MR is off and `in` (0.82 V at the end of the ramp) creeps up at about 0.13 mV/us.
- **Fix:** none in the circuit. `pd` must be held high while the supply ramps (DR20), and the bench must print a figure when the channel has not settled by its reference MIP.

## CIRD top plate dropped onto a bus of the nfet row

- **Failed:** the first drawing of the short-unit reset failed DRC on metal2 spacing (m2.2 in KLayout, met2.2 in Magic) at the via stack that brought the top plate of CIRD down onto the `ir` bus of MLD (`signoff run signoff/core.toml --only drc,lvs,pex`).
- **Cause:** the metal2 pad of a via2 is 0.37 um wide, so on a bus with its neighbours 0.46 um away it leaves 0.125 um to each of them.
- **Fix:** the top plate leaves upwards on metal4, above CWK, and drops to metal2 at the `ir` trunk, where no bus runs beside it.

## Logic bench model misread by Icarus

- **Failed:** the first logic bench reported `sdo` mismatches on every few bits with the correct `gaspar_cfg` (iverilog -g2012 and vvp, Icarus 13).
- **Cause:** the reference model was a class, and Icarus 13 reads a bit-select of a class property (`shift[3]`) as bit 0, so the model's `sdo` was wrong.
- **Fix:** the reference model is a module of its own (`cfg_model` in `bench/logic/gaspar_cfg_tb.sv`), which gives 0 failures on the RTL and still catches the planted `sdo` fault.

## Wake at ss_cold with the core extracted

- **Failed:** with `gaspar_amp` and `gaspar_reset` extracted (capacitance only), `wake` at ss_cold gave 10.3 % and 3.41 mV (CI's `signoff run signoff/gaspar.toml`), against 0.54 % and 0.52 mV on the schematic.
- **Cause:** three charges reached `in` after MWK had opened, and MR, saturated at about Ir / N^2 (30 pA) for large signals, takes them off `Cf` only over hundreds of us. First, the hold ended too low: after `fast` falls the replica settles CIR, CFLT and CIRD (4.3 pF) at a gm of 0.34 uS (13 us), so `vg` was still 50 to 70 mV short of its final level when the window closed. Second, the level shift started from a cut tail when `wakeb` fell and overshot `irg` by 0.13 V on the schematic and 0.25 V extracted. Third, the wake ramp coupled into the MR well through the bodies of MWK and MWS and 2.35 fF of their wiring (extraction), about 2 fC over the end of the ramp, which MWT then passed into `in`.
- **Attempts:** CIR removed: 0.91 % on the schematic, 4.95 % extracted. A second ramp for MWK and MWS started by `wakeb`: 1.56 % on the schematic (2.57 % with CIR kept). The gate wire of MWK and MWS rerouted out of the well: 5.0 % extracted (the coupling stayed at 2.35 fF). Regular-Vt MWK and MWS: 1.14 %, but `csa` fell to 0.04 V in the window. MWS removed: 0.27 % at ss_cold and 3.43 % at tt, because the well then comes down from vdd only through MWT.
- **Fix:** CIR is gone, so the hold settles on CFLT and CIRD alone. The shift runs whenever `pd` is low (MLX and MLD on `pd`), so there is no start-up transient at the end of the window. MWK and MWS sit in a well of their own on `csa`, so the ramp couples into `csa`, which the amplifier holds. Extracted, `wake` gives 0.11 %, 0.60 % and 0.35 % at ss_cold, tt and ff_hot, with the baseline within 0.10, 0.12 and 0.23 mV (`signoff sim signoff/gaspar.toml wake`, one corner at a time).

## Model's charge loop ten times faster than the channel

- **Failed:** the first cut of the model (`gaspar/model.py`, block copies at tt, extracted core) stepped `csa` within 10 ns where the transistor pulse takes about 100 ns, and put the one-MIP peak 1.7 % high and 67 ns early (7.874 mV at 0.913 us against 7.743 mV at 0.980 us).
- **Cause:** the reset holds about 0.55 pF at `csa` (the well of MREP and MC, the switches and the wake resistor) and 0.17 pF more behind about 2 MOhm, which the loop's closed-loop output resistance (116 kOhm) must charge. A reset copy with `csa` held by a source hides it, and the shaper's fit had left out its own 31 fF at `csa`.
- **Fix:** the reset's admittance at `csa`, with `in` held, is fitted by a capacitor with one series RC branch, and the shaper's capacitance at `csa` besides C1 is taken from its admittance. The model then gave 7.723 mV at 1.006 us.

## MR's I-V sweep stalled beside other reset copies

- **Failed:** the DC sweep of MR's current against `in` - `csa` took about 9 minutes at tt, with gmin stepping at every point.
- **Cause:** the sweep solved a deck that also held the bias block and three other reset copies with bench Ir sinks, and each point of that deck needed gmin stepping.
- **Fix:** the sweeps run in a deck of their own, one reset copy with its bias lines held at the channel's levels: eight sweeps of 106 points in about 20 s.

## Model's ENC low with 4kT/RF as the parallel noise

- **Failed:** with 4kT/RF as the reset's parallel noise, the model gave 106.8 e- at 1 pF at tt against 113.4 e- from the noise bench with the same netlists, and 82.7 against 91.1 e- at 0.5 pF (`make enc-cin`, first run).
- **Cause:** the reset's noise current into `in`, with `in` and `csa` held, is 3.0 fA/rtHz below 1 kHz but 5.9, 7.4 and 12.1 fA/rtHz at 10 kHz, 100 kHz and 1 MHz (`.noise` of the reset copy), where 4kT/RF gives 4.1 fA/rtHz. Above the well's corner the units of MR near `in` and the well tie MWT are no longer filtered.
- **Fix:** the model takes the simulated noise current of the reset through the parallel weighting of its shaper. It then gives 90.2, 112.7 and 165.2 e- at 0.5, 1 and 2 pF against 91.1, 113.4 and 166.0 e- from the noise bench.

## Planted Cf fault inside the model_mip window at tt

- **Failed:** with Cf drawn at half its capacitance (`tests/faults/cf_half_size.patch` on a copy of the tree under `build/model/`), the model's one-MIP peak at tt rose from 7.62 to 13.53 mV (transistors 13.38 mV), which the 5 to 14 mV window of `model_mip` still holds. Only ff_hot (14.77 mV, an earlier run of the same patch) left it.
- **Cause:** the charge loop's feedback factor halves with Cf, so more of the charge gain is lost in the loop's output resistance against C1, and tauF halves too. The peak rose by 77 %, not 100 %.
- **Fix:** the fault is judged on `model_mip_typical`, the model's peak in the specification's typical window (6 to 12 mV at tt), which it misses by 1.5 mV.

## Model's one-MIP tail slower than the channel's

- **Failed:** after the peak the model's `csa` returns at about 1 mV/us at tt and the transistor's at about 3 mV/us, so the transistor `out` overshoots its baseline by 1.15 mV at 6 us and the model's does not (extracted core, before R_f was doubled). After 20 MIP at ss_cold the model recovers within 1 mV in 40.5 us against 26.3 us (`make charge-sweep`, first run).
- **Cause:** within the pulse MR's well follows `vg` and `csa` through gate and junction capacitance and is recharged from `in` through MWT, so MR sees less back bias and MWT carries current from `in` as well. MR's DC sweeps with `vg` held see neither. A reset copy with `csa` stepped by 20 mV draws 20 pA from `in` with `vg` held and 63 pA after 8 us with `vg` free, where the sweeps give about 21 pA.
- **Fix:** open. The one-MIP peak (within 0.7 % at tt, ss_cold and ff_hot), the charge sweep's peaks (within 2.1 %) and the recovery at tt (27.1 against 28.2 us) hold without it, so the well is not a state of the model yet.

## Peak compressed above 10 MIP at ff_hot

- **Failed:** at ff_hot a 20 MIP charge gave 138.1 mV at 0.641 us, 6.91 mV per MIP against 8.51 mV for one MIP (transistor pulse of the whole channel, extracted core). The model gave 6.99 mV per MIP there and an integral nonlinearity of 12.1 % to 20 MIP, against the 1 % of the stretch row `charge_inl`. At tt and ss_cold the transistors stayed within 0.5 %.
- **Cause:** the wake switches MWK and MWS sat in a well of their own on `csa`, with their p+ on `in` and on MR's well. The 20 MIP charge pulled `csa` down to 0.80 V with `in` at 1.31 V, so both junctions were forward-biased by 0.5 V and took 7.4 fC of the 12.8 fC between 2 and 6 us. With the two bodies moved to vdd the same run gave 8.68 mV per MIP. MR was blamed at first, because the reset copy of the model's MR deck drew 77.7 nA from `in` with `csa` 0.6 V down. That current was the switches' junctions in the same copy, since MR's channel saturates near 40 pA.
- **Fix:** MWK has its body on vdd and MWS is gone, so no junction of a switch on `in` or `csa` can be forward-biased by a large charge. The `junctions` bench holds the charge through the junctions of every switch below 1 % of the signal at 5, 10 and 20 MIP with 0 and 1 nA and at 20 MIP in power-down. The largest is 0.032 % at ff_hot (reverse leakage of the MQD mirror moving with its bias), on the schematics. The model takes the junctions on `in` apart from MR's channel. A 20 MIP charge now reads 2.6 % above 20 one-MIP peaks at ff_hot on the schematics, which is set by the amplifier's gain over its swing and not by any junction.

## R_f at 50 units: schematic and layout slips

- **Failed:** with R_f at 50 units xschem exited with code 10 on `gaspar_reset`, and `make layout` stopped with "CWK must lie over the top of the p-tap ring".
- **Cause:** the 25 new resistors were placed on the schematic where MFB and its labels already stood, and the taller resistor block put the row above the former CIR slots far below the p-tap ring.
- **Fix:** the second half of R_f is placed to the right of MFB on the sheet, and CWK is placed as high as the p-tap ring allows. DRC and LVS pass (`signoff run signoff/core.toml --only drc,lvs`).

## Leakage servo: net name shared with the level shift

- **Failed:** the first servo netlist put the servo pair's common source on the level shift's `tail`, so the two circuits shared one node and the replica loop lost its shift.
- **Cause:** both tails were typed as `tail` in `xschem/draw_amp_reset.py`.
- **Fix:** the servo's node is `servo_tail`.

## Leakage servo: an nfet pair could not pull hold low

- **Failed:** with an nfet input pair and a pfet mirror, `hold` stayed above the level that turns MLK off, so MLK sank current with no leakage.
- **Cause:** `in` and `csa` sit near 0.8 to 1.3 V, and the nfet pair's output cannot fall much below its common source.
- **Fix:** MXA and MXB are pfets with an nfet mirror, so `hold` reaches down to vss.

## Leakage servo: the regular pfet pair starved its tail

- **Failed:** with regular pfets in the pair the tail source had almost no Vsd at ss_cold and the fast state lost its slew.
- **Cause:** with gates near 0.8 V the regular pfet's Vsg left the tail node close to vdd.
- **Fix:** MXA and MXB are lvt.

## Leakage servo: MQ on the csa body

- **Failed:** the slow tail, derived from one replica unit, was about a hundred times its design value.
- **Cause:** MQ had its body on `csa` while MREP, whose gate it shares, had its body on vdd, so MQ saw a lower threshold.
- **Fix:** MQ has its body on vdd, as MR, MREP and MC.

## MR's well on in drew current after wake

- **Failed:** after wake the servo read a current out of `in` that decayed over hundreds of us, and took it for leakage.
- **Cause:** MR's well followed `in` through a tie, and charged its capacitance from `in` as `vg` settled.
- **Fix:** MR and MREP share one n-well on vdd. MWT and the `well` net are gone.

## Leakage servo: the fast state stopped with a step on hold

- **Failed:** a fast state cut off in a few ns stepped `hold` by -17 mV, about 40 % of MLK's current at 1 nA.
- **Cause:** the fast tail was switched off sharply, and the charge of the pair's common node went into `hold`.
- **Fix:** the fast state ends as `settle` ramps up, through MTE.

## Leakage servo: slow state at 37 deg

- **Failed:** the slow state kept 37 deg of phase margin at 1 nA.
- **Cause:** MTE (W1 L0.15) leaked about 160 pA into the tail when off, several times the slow tail, and the mirror that set the slow tail divided by a ratio of wide to narrow devices.
- **Fix:** the slow tail is MQ's current divided by unit devices (MQD, MQN, MQP, MTS), and MTE is W0.42 L4. A shorter MTE was tried again for the wake with leakage, see below.

## Narrow-device ratios in weak inversion

- **Failed:** a W2 to W0.42 mirror in weak inversion gave a ratio far from 4.8.
- **Cause:** the narrow-width effect moves the threshold of the W0.42 device, and in weak inversion the current follows the threshold exponentially.
- **Fix:** every ratio in the slow-tail path is a count of identical units.

## nf above 1 on narrow nfets

- **Failed:** ngspice stopped with "could not find a valid modelname" for a W0.84 nf2 nfet.
- **Cause:** the kit's bins are chosen by finger width, and W0.42 fingers fall outside the bins of that model.
- **Fix:** separate unit devices in place of fingers.

## Replica cascode on another body than the replica

- **Failed:** `reset_tracking` at +33 %, +76 % and +18 % at tt, ss_cold and ff_hot with MC on the `csa` body and MREP on vdd.
- **Cause:** MC and MREP then had different thresholds, so MC's Vsg no longer matched MREP's operating point.
- **Fix:** MC has its body on vdd. With W0.42 L2 units the error was +10, +50 and -1 %. The ir sink was compressed to 8.1 nA at ss_cold, with `ir` at 57 mV.

## Level shift without compliance at ss_cold

- **Failed:** the Ir sink left saturation at ss_cold with 1 nA, with a shift near 0.2 V at every corner.
- **Cause:** at ss_cold `irg` is low, and a fixed shift put `ir` near vss.
- **Fix:** MLB's body is on vdd, so the shift is 0.10 V at ss_cold and 0.21 V at ff_hot, where MC needs it.

## Replica unit at W0.84 L1

- **Failed:** `reset_tracking` at +26, +42 and +11 % at tt, ss_cold and ff_hot.
- **Cause:** drain-induced barrier lowering at L1 makes the unit's current depend on its Vds, which differs between MR and MREP.
- **Fix:** W0.84 L2 units, with 18 replicas and 77 cascodes to centre RF: -3.8, +11.2 and -13.1 % (schematic, `signoff sim signoff/gaspar.toml reset --schematic` at each corner).

## Replica loop slow after the window with W0.84 units

- **Failed:** with W0.84 units and no leakage the `wake` bench missed by 2.3 mV and 2.4 % at tt (schematic).
- **Cause:** the replica and cascode gates doubled the capacitance on `irg`. When the Ir boost ended, `ir` overshot while the level shift (1 uA) slewed `irg`, which rose to 1.2 V and came back only as the 10 nA sink discharged `ir`, about 40 us.
- **Fix:** MLS at W4.2 for about 2 uA. The same bench then gives 0.71 mV and 0.01 %.

## Wake with leakage: the fast servo state ends away from equilibrium

- **Failed:** 40 us after release the rows with leakage miss on the extracted core: with 1 nA the one-MIP error is 27.0 % at tt and 25.4 % at ff_hot, and the baseline is 17.7 mV off at ss_cold, where the servo has not taken the leakage even 400 us later. With 0.2 nA the MIP misses by 2.8 to 7.0 % (`wake` bench, CI run of the README).
- **Cause:** `hold` is the sum of CS's voltage and the servo's net current through RZ. During the window the replica is still settling and MR is nearly off, so tens of mV of `in - csa` drive tens of nA through RZ. When the fast tail stops, that part of `hold` goes with it, and the slow state (tens of pA into 2 pF) needs milliseconds to take up the remaining error. MR carries the difference meanwhile.
- **Attempt 1, MTE length:** at L4, 33 % at tt with 1 nA (schematic, faster level shift). L1 gave 21 %, L0.5 13.6 % and L0.15 1.1 %, since its off current adds to the slow tail. With L0.15 the schematic met every wake row at the three corners, but the extracted core missed by 11.4 % at ss_cold and 2.7 % at ff_hot with 1 nA, the locked `wake_mip` by 2.9 % at tt with none, and the slow state kept only 49 deg at ff_hot.
- **Attempt 2, window length:** MSC at L10, L14, L17 and L20 (extracted, MTE L0.15). No length met both states: L20 missed `wake_mip` at tt (2.9 %) and the 1 nA rows at ss_cold (11.4 %), L17 and L14 missed `wake_mip` at ss_cold (3.2 and 4.6 %), and L10 missed it at ff_hot (3.1 %), where `vg` was released while `irg` still overshot, and missed every 1 nA row by 80 % or more.
- **Attempt 3, replica recovery and wake switch charge:** CIRD at 0.08 pF and MLA at W1 L2 shorten the return of `ir` after the boost, and MWK at W0.42 L0.35 injects a third of the charge. With MSC at L10 and MTE back at L4 the locked wake rows and every servo margin are met at the three corners (extracted), and this is the design as built. The 1 nA rows still miss as above. MWK's size made no difference and was left at W1 L0.5.
- **Fix:** open. The rows stay in `signoff/pending` with the figures of the CI run. The servo needs a fast state that hands over to the slow one without losing its proportional part, for example a fast integrator of its own that is joined to CS only once `in - csa` has settled.

## 20 MIP reads high at ff_hot

- **Failed:** at ff_hot a 20 MIP charge gives 9.772 mV per MIP against 9.528 mV for one MIP, +2.56 % against the 2 % of the row `charge_linearity` (schematics, `signoff sim signoff/gaspar.toml charge --corner ff_hot --schematic`). With 1 nA it is +1.85 %, and at tt and ss_cold the row holds.
- **Cause:** at the peak about 8 % of a one-MIP charge is still on the sensor, since the loop's gain is finite. The amplifier's open-loop gain rises from 2,560 at rest to 5,160 with `csa` 0.6 V down, so a large charge leaves a smaller share behind. Holding `vg` with 10 uF changed nothing, so MR is not the cause, and no junction of a switch passes more than 0.03 % of the charge.
- **Attempts:** M4, the output branch's load, was resized at the same W/L in the whole channel at ff_hot: W8 L8 gave +2.92 %, W4 L4 +3.15 % and W1 L1 +6.16 %, so W2 L2 as built is the best of them (schematics, the same bench on a copy of the tree).
- **Fix:** none in the amplifier. With the servo window as built (MSC L10, a small `ir` node, MTE L4) the extracted core gives +1.87 % at ff_hot, +0.65 % at tt and -0.24 % at ss_cold, and +0.91, -0.38 and -1.58 % with 1 nA (`charge` bench, extracted core). Which of those changes moved the figure was not traced. The margin at ff_hot is small, and a load whose gain does not move with the output level (a cascoded M4 with its own bias line) would widen it.

## Model's MR deck with two sources on hold

- **Failed:** the `model` bench stopped with "device already exists" on `vhold` once the reset had its servo ports.
- **Cause:** `hold` and `sink` are two ports joined on one net in the channel, and the MR deck wrote a held source for each port.
- **Fix:** the deck writes one source for each net (`gaspar/blocks.py`).

## Peaking time at ss_cold_rclow below 0.7 us with the new reset

- **Failed:** at the crossing ss_cold_rclow the locked `peaking_time` row gave 0.699 us against its 0.7 us limit (extracted core, `make crossings`). The same crossing gave 0.735 us before the reset moved to the vdd well.
- **Cause:** not traced to one device. The reset's units are twice as wide and their well no longer follows `in`, so the capacitance along MR now sits on an AC ground.
- **Fix:** the shaper's resistor unit is 1.2 % longer (141.9 um), which centres the peaking time again between ss_cold_rclow (0.703 us) and ff_hot_rchigh (1.287 us). Both margins are below 1 %.

## 20 MIP compressed at ss_cold_rclow

- **Failed:** at the crossing ss_cold_rclow 20 MIP reads -7.6 % against twenty one-MIP peaks, and -9.0 % with 1 nA (`charge` bench, extracted core, `make crossings`). The row holds at the other four crossings and at the three CI corners.
- **Cause:** `csa` starts lowest at ss (0.79 V), and 20 MIP takes it 80 mV below the amplifier's cascode floor there.
- **Fix:** open, listed in `signoff/pending` as `crossing_charge_linearity`. More range at `csa` is part of the noise budget's rework of the folding sink (DR32).
