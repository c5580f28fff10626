Design review
=============

The plan of the channel was reviewed before design work by reviewers who
had no part in it, working concrete cases at the worst corner. Each
finding below was accepted with the fix shown. The last column names the
bench, test or run that covers it in this tree. Figures in the fixes are
from the schematic unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR1
     - serious
     - With ``pd`` high at ff, 85 C, 1.89 V, ``csa`` goes to vdd and ``vg``
       to vss, so a diode-connected MREP between them would carry tens of
       uA in power-down.
     - MSW, a pfet in series with the MREP sources, opens with ``pd``
       high.
     - ``sleep`` bench, row ``sleep_current`` at every corner, with the
       whole reset cell in the channel.
   * - DR2
     - serious
     - At release, a gate fed straight from the replica node shuts MR
       before ``in`` has settled, and ``in`` then recovers through a
       gigaohm.
     - ``vg`` is fed from ``ir`` through R_f C_f (2.5 MOhm, 2 pF). MR
       alone turned out too slow to bring ``in`` down (see DR18), so a
       wake switch joins ``in`` to ``csa`` during the bias's wake window
       and opens slowly after it.
     - ``wake`` bench, rows ``wake_baseline`` and ``wake_mip``, with
       ``in`` and ``vg`` printed at checkpoints.
   * - DR3
     - serious
     - With MR fully on, a single small MR makes a unity-gain loop with
       7 to 25 deg of phase margin, so ``in`` rings at wake.
     - MR is 20 units in series. While waking, the wake switch has
       2 MOhm of poly in series, and a 1 uA sink on ``ir`` keeps ``vg``
       about 0.25 V below its final level, so MR is near 10 MOhm rather
       than fully on.
     - ``bench/block/amp_loop.spice``: with ``vg`` at vss, 72, 91 and
       29 deg at tt, ss_cold and ff_hot before the wake switch; in the
       wake-window state of the final circuit, 77, 116 and 75 deg
       (run outside CI).
   * - DR4
     - serious
     - MR and one wide MREP fall in different model bins, which need not
       track over temperature.
     - MR and MREP are one unit (pfet_01v8_lvt W0.42 L2), 20 in series
       and 20 in parallel, separate instances.
     - ``reset`` bench, own row ``reset_tracking`` (RF against
       N^2 UT / Ir at every corner); ``pulse`` bench, row
       ``peaking_time``.
   * - DR5
     - serious
     - The peaking time spread over the crossings exceeds 0.7 to 1.3 us
       when the typical peak is not centred.
     - Typical peak at 0.96 us in the channel, with tauF, the core's
       output resistance and the poly capacitance included, which puts
       equal margins at the two crossings; res_high_po at w = 0.35 um.
     - ``pulse`` bench, row ``peaking_time`` at every corner; the same
       bench at the crossings, run outside CI, gives 1.283 us at
       ff_hot_rchigh and 0.711 us at ss_cold_rclow.
   * - DR6
     - serious
     - A plain four-step binary search leaves a residual spread over a
       whole LSB, so 30 samples rarely all pass.
     - The search compares its final code with the neighbour across the
       target and keeps the nearer.
     - ``tests/test_trim.py`` (offset 0.9 LSB above a code, and a DAC
       with DNL); ``trim`` bench, row ``baseline_trim``.
   * - DR7
     - serious (CI)
     - Thirty trim samples at 60 s each take the whole CI budget.
     - One ngspice session a sample, codes read with .op; samples run
       side by side; trim at tt only.
     - ``trim`` bench; CI run time in the run's report.
   * - DR8
     - minor
     - ENC is higher than budgeted, and an unfiltered 1:8.8 gate line
       triples the folding sink's noise.
     - ``vbn`` and ``vbp`` are filtered (2 MOhm with 20 pF, 5 MOhm with
       4 pF) and bypassed for a few us after release; the folding sink
       units are W4 L4 to keep their 1/f noise down.
     - ``noise`` bench, rows ``enc`` and ``enc_typical``.
   * - DR9
     - minor
     - The loop crossover is 7.5 to 27 MHz because ``csa`` sees the
       shaper's resistance, which leaves 53 deg at ss_cold.
     - Loop checked with the real shaper and buffer on ``csa``.
     - ``loop`` bench (Tian probe at ``csa``), row ``phase_margin`` at
       every corner.
   * - DR10
     - minor
     - The core's closed-loop output resistance in series with C1 takes
       a few per cent off the peak and delays it.
     - The model must take the path from ``csa`` to ``sh`` with the core
       driving the real shaper. In the channel the peak moved by
       0.18 us, and the shaper is centred with it.
     - ``model`` bench, row ``model_agreement`` (within 0.7 % at every
       corner in CI).
   * - DR11
     - minor
     - MR's subthreshold current saturates, so even one MIP sees a chord
       resistance above RF, and ``vg`` follows the tail.
     - The model uses MR's subthreshold I-V and a ``vg`` state.
     - ``model`` bench and ``make charge-sweep`` (``doc/charge_sweep.md``).
       The well of MR is not a state of the model yet, so its tail after
       the peak is slower than the channel's (``doc/failures.md``).
   * - DR12
     - minor
     - At ss_cold the follower's Vsg rises and ``vbl`` falls below the
       headroom of its sink.
     - Follower and its replica are pfet_01v8_lvt W5 L0.35 at 2 uA a
       unit; ``vbl`` is 0.32 V at code 0000b at ss_cold
       (``bench/block/bias_dc.spice``).
     - ``pulse`` bench prints ``vbl``; ``trim`` bench prints ``vbl_v``.
   * - DR13
     - minor
     - With only the trim register reset, ``sdo`` is unknown until the
       fourth ``sclk`` edge.
     - ``rst_n`` clears the shift register too, asynchronously, with
       ``sclk`` idle.
     - ``logic`` bench, rows ``logic_reset`` and ``logic_bench``.
   * - DR14
     - minor
     - At ss, -20 C with the MIM low, 80,000 e- take ``csa`` below the
       cascode floor.
     - Floor near 0.3 V, or that point is listed in the charge sweep.
       ``csa`` sits at 0.78 V at ss_cold, so the transistor swing there
       ends well below 80,000 e-.
     - ``make charge-sweep`` (``doc/charge_sweep.md``).
   * - DR15
     - serious
     - The serial load leaves open when ``ld`` acts and which bit comes
       first: an enable sampled by ``sclk`` loads nothing after the
       fourth edge, and 0011b sent LSB first into an MSB-first register
       becomes 1100b (about 36 mV of baseline).
     - ``gaspar_cfg`` shifts MSB first and copies the register into trim
       on the rising edge of ``ld`` with ``sclk`` idle, with setup and
       hold of ``ld`` to ``sclk`` given in the datasheet.
     - ``logic`` bench driving exactly that sequence, row
       ``logic_bench``.
   * - DR16
     - serious
     - ``sdo`` changes just after the rising ``sclk`` edge that shifts
       it, so in a daisy chain with 1 ns of clock skew the next block
       takes the new bit and its code is shifted by one.
     - ``sdo`` comes from a flip-flop on the falling edge of ``sclk``,
       giving half a period of hold margin.
     - ``logic`` bench with two chained blocks and ``sclk`` 1, 5, 20 and
       40 ns late, row ``logic_bench``, and the planted fault
       ``tests/faults/sdo_on_rising_edge.patch``.
   * - DR17
     - serious
     - MR and MREP built from pfet_01v8 need Vsg = 0.87 V at 10 nA at
       ss_cold, with ``csa`` near 0.8 to 1.06 V there, so ``ir`` has no
       room.
     - The unit is pfet_01v8_lvt W0.42 L2 (Vsg 0.41, 0.65 and 0.14 V at
       tt, ss_cold and ff_hot for 20 in parallel at 10 nA). The change
       keeps the rule of DR4: one unit, no m=.
     - ``reset`` bench, own row ``reset_tracking``; ``wake`` bench.
   * - DR18
     - serious
     - At release the core holds ``csa`` near vss while ``in`` is high,
       so the MR units next to ``csa`` are nearly off and ``in``
       discharges at about 25 nA; at ss_cold MR fully on is 84 MOhm.
       No pulse came out 40 us after release at ss_cold.
     - Wake switch MWK with 2 MOhm in series from ``in`` to ``csa``,
       closed during the bias's wake window (new inner net ``fast``) and
       opened by a slow gate ramp; R_f shorted and 1 uA added to the
       ``ir`` sink during the window.
     - ``wake`` bench at every corner; ``sleep`` bench for the added
       devices in power-down.

Second review
-------------

The channel as built was reviewed again by a reviewer who had no part in
it, with short runs on the schematic: every bench at the five crossings,
30 mismatch samples of ``pulse``, ``loop`` and ``reset``, power-on with
``pd`` low, large charges and sensor leakage. The findings and what now
covers each are below. Figures quoted in the fixes are from the
schematic unless the row says otherwise; the README gives the CI figures
with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR19
     - serious
     - 1 nA of DC leakage into ``in`` at ss_cold: ``vg`` sat 0.105 V
       above vss at the edge of the Ir sink, so MR saturated and the
       MIP fell to 0.18 mV.
     - MR's body moved off vdd into its own well on net ``well``, tied
       to ``in`` through five MR units (MWT); MREP, MC and MSW in a well
       on ``csa``. With no back bias the lvt unit is too leaky at
       ff_hot for MC to stay saturated, so the gates of MREP and MC sit
       on ``irg``, 0.12 V above MC's drains on ``ir``, set by a matched
       pair MLA MLB at a density ratio of 9. 2 pF on ``vg`` keeps ``vg``
       from following ``csa`` within a pulse under leakage. The steps
       and the attempts that failed are in ``doc/failures.md``, with the
       later repair of the wake on the extracted core (the shift runs
       whenever ``pd`` is low, and MWK and MWS sit in a well on
       ``csa``).
     - ``leakage`` bench, own rows ``leakage_mip`` and
       ``leakage_peaking`` at every corner, and ``leakage_taken``
       printed. At the crossing ss_cold_rclow the peaking time with
       1 nA is 0.627 us with the core extracted (``doc/crossings.md``),
       which is listed as open.
   * - DR20
     - serious
     - Power-on with ``pd`` held low: the wake window never opens, and
       the channel settles 100 to 300 us after a 1 ms supply ramp. With
       the reset above it does not settle at all at tt within 1 ms,
       since ``csa`` stays at vdd and the replica holds MR off.
     - No circuit change. ``pd`` must be held high while the supply
       ramps, which the README and the datasheet state; releasing
       ``pd`` then wakes the channel within 40 us. A power-on trigger
       would have to detect the end of the ramp, not a level, and was
       not built.
     - ``powerup`` bench, printed row ``powerup_settle`` at every
       corner (1000 us means not settled within the 1 ms watched);
       ``wake`` bench for the rule.
   * - DR21
     - serious
     - A 1 mV step on vdd with a 100 ns edge gives about 1.6 MIP at
       ``out``, because M1's source is on vdd and the sensor returns to
       vss.
     - No limit covers it. The charge is printed at every corner and
       the datasheet states the supply noise the channel tolerates. A
       quiet supply pin for M1 is an architecture change for later.
     - ``supply`` bench, printed row ``supply_charge``.
   * - DR22
     - serious in use
     - After 80,000 e- the baseline is 5.9 mV off 40 us later (15.2 mV
       at ss_cold), since MR saturates and ``vg`` follows ``csa``.
     - Recovery time printed by the charge sweep; a large-signal
       discharge path waits for a later architecture. After 20 MIP
       ``out`` is within 1 mV of its baseline after 28.2 us at tt and
       26.3 us at ss_cold (transistors).
     - ``make charge-sweep`` (``doc/charge_sweep.md``).
   * - DR23
     - minor
     - The baseline amplifier's tail MOT had 0.128 V of Vsd against
       0.274 V of Vdsat at ss_cold, leaving 48 dB of loop gain.
     - MOT is four W4 L2 units at an eighth of the ``vbp`` line's
       current density on a diode of its own, the pair is W16 L1 and
       its cascodes W40 L0.5. Vsd against Vdsat is 0.204 V against
       0.108 V at ss_cold.
     - ``baseline`` bench, which prints the tail's Vsd and Vdsat at
       every corner.
   * - DR24
     - minor
     - The baseline amplifier is a feedback amplifier and no bench
       showed its stability.
     - The follower replica's source and the pair's gate are the pins
       ``rsrc`` and ``rfb`` of ``gaspar_bias``, joined in
       ``netlist/gaspar.spice``, so the loop can be broken there.
     - ``baseline`` bench (Tian probe between the two pins), locked row
       ``baseline_stability`` at every corner.
   * - DR25
     - minor
     - The ``reset`` bench held ``in`` equal to ``csa`` with ideal
       sources, and over 30 mismatch samples RF spread from -10.7 % to
       +23.0 %.
     - RF is measured on a copy of the reset set to the channel's
       levels of ``in``, ``csa`` and Ir, with its servo held off and the
       test on ``csa`` and ``vg`` held as in a pulse. The copy does not
       carry the channel's servo offset, which in the channel drives a
       DC current through MR and spreads RF further.
     - ``reset`` bench, own rows ``reset_tracking`` (nominal, every
       corner) and ``reset_spread`` (sigma of 30 samples, printed).
   * - DR26
     - minor
     - The crossings ran through a runner of our own that restated the
       kit's corner set-up, and ``xschem/xschemrc`` failed with ``PDK``
       unset.
     - ``bench/crossings.toml`` includes ``signoff/gaspar.toml`` and
       adds the five crossings, run by ``signoff sim``; the runner is
       gone, and ``PDK`` defaults to sky130A.
     - ``make crossings``, recorded in ``doc/crossings.md``.

Third review
------------

The drawn core was reviewed by a reviewer who had no part in it, with
runs on the extracted core, including cases that CI did not run. The
findings and what now covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR27
     - serious
     - With 1 nA into ``in`` the wake missed by 8.76 mV and 41.3 % at tt
       40 us after release, and by 9.5 % even at 0.2 nA. Once MWK
       opened, the leakage charged Cf and ``vg`` could follow only
       through R_f and its capacitor.
     - Partly fixed. A leakage servo in ``gaspar_reset`` (MLK on ``in``,
       driven by the pair MXA MXB through RZ and CS) takes the leakage
       in steady state, and runs fast while ``settle`` ramps up after
       MWK opens. MFB shorts R_f until then. The wake without leakage
       still meets its locked rows, but with leakage the fast state ends
       away from its equilibrium, and the rows with 0.2 and 1 nA miss
       (27 % at tt with 1 nA, extracted core). Three attempts are
       recorded in ``doc/failures.md`` and the rows are listed in
       ``signoff/pending``.
     - ``wake`` bench with 0.2 and 1 nA, own rows ``wake_leakage_baseline_*`` and
       ``wake_leakage_mip_*`` at 0.2 and 1 nA at every corner, open;
       ``servo`` bench, own rows ``servo_margin_*`` in both states, met.
   * - DR28
     - serious
     - MWK and MWS sat in a well on ``csa``, so at 20 MIP at ff_hot their
       p+ on ``in`` and on MR's well were forward-biased by 0.5 V and
       took 7.4 fC of the signal. 20 MIP gave 6.91 mV a MIP against
       8.51 mV for one, and the failure note and the model blamed MR.
     - MWK's body is on vdd and it is W1 L0.5 lvt, about 164 kOhm at
       ss_cold with that back bias. MWS, MWT and MR's own well are gone.
       The largest charge through any switch junction is 0.011 % of the
       signal (ff_hot, extracted core). The note and the model's
       large-charge term now name the amplifier's gain over its swing.
       20 MIP reads +1.87 % against twenty one-MIP peaks at ff_hot
       (extracted core), inside the 2 % row.
     - ``charge`` bench (5, 10 and 20 MIP with 0 and 1 nA), own rows
       ``charge_linearity`` and ``charge_linearity_leakage``;
       ``junctions`` bench, own rows ``switch_junctions*`` and
       ``core_junctions*`` at every corner; ``make charge-sweep``.
   * - DR30
     - minor
     - 1 nA plus 20 MIP at ss_cold took ``csa`` below M3's floor, since
       MR carried the leakage and ``csa`` started 0.19 V low.
     - The servo carries the leakage, so ``csa`` keeps its level with
       1 nA (0.790 against 0.795 V at ss_cold_rclow, schematic).
     - ``charge`` bench, printed rows ``csa_headroom`` (1 nA and 20 MIP)
       and ``charge_recovery`` with 0 and 1 nA, at every corner. At
       ss_cold 20 MIP with 1 nA leaves ``csa`` 1.8 mV above the floor
       (extracted core).
   * - DR31
     - minor
     - ``reset_tracking`` was judged at nominal only and was -13.3 % at
       ff_hot, where MC had 2.4 UT of Vds. MR and MREP sat in different
       wells and rows.
     - MR, MREP, MC and MQ are one unit (W0.84 L2 lvt) with the body on
       vdd. MC's gate sits one level shift above ``ir``. RF is -3.7,
       +13.9 and -13.1 % from N^2 UT / Ir at tt, ss_cold and ff_hot
       (extracted core), with a sigma over 30 samples of 6.0, 7.6 and
       4.7 %. MC keeps 18.3, 30.1 and 8.7 UT. The units of MR, MQ and
       MREP are drawn in one row of the vdd well with dummies.
     - ``reset`` bench, own rows ``reset_tracking``,
       ``reset_cascode_vds`` and ``reset_spread`` at every corner;
       ``signoff/core.toml`` for the row.

Fourth review
-------------

The plan for leakage, noise and modes was reviewed by hand with the
kit's models of single devices. The rows on the leakage servo are
covered here. The rows on noise and on the peaking-time and calibration
modes belong to circuits that are not built yet and are open.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 28 24

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR29
     - serious
     - ENC with 1 nA into ``in`` was 182.1 e- at tt, since MR carried the
       leakage and added its shot noise.
     - Open. The servo now carries the leakage instead of MR, but its
       sink MLK adds shot noise of its own, and ENC with 1 nA exceeds
       160 e- at every corner, before the sensor's own shot noise.
     - Not covered by a bench yet.
   * - DR32
     - serious
     - The noise budget asked for a folding sink whose overdrive would
       lift ``csa``'s floor to about 0.8 V.
     - Open, with the noise budget.
     - Not covered yet.
   * - DR33
     - serious
     - The follower's noise is about gamma kT/C of its load and does not
       fall with current.
     - Open, with the noise budget.
     - Not covered yet.
   * - DR34
     - serious
     - No count of MR units or Ir holds tauF at 1 nA, since MR's linear
       range is UT/RF, about 26 pA.
     - The leakage servo sinks the DC at ``in``, so MR no longer
       carries the leakage.
       With 1 nA the one-MIP peak moves by +0.59, +0.76 and +0.71 % at
       tt, ss_cold and ff_hot, and the one-MIP rows hold up to 5 nA at
       every corner (extracted core).
     - ``leakage`` bench, own rows ``leakage_mip_change_*`` and
       ``leakage_peaking*`` at 0.2 and 1 nA, and ``leakage_taken``
       printed, at every corner.
   * - DR36
     - minor
     - The rule that no junction is ever forward-biased is broken by
       the node between C1 and R1 at ss_cold_rclow.
     - The rule is a limit on charge: at most 1 % of the signal through
       the junctions of any switch, and of any transistor of the
       amplifier, reset, shaper and buffer.
     - ``junctions`` bench, own rows ``switch_junctions*`` and
       ``core_junctions*`` at 5, 10 and 20 MIP with 0 and 1 nA and in
       power-down, at every corner.
   * - DR35
     - serious
     - A C1 segment switched out on its free side floats and a 20 MIP
       step turns its switch on.
     - Open, with the peaking-time select, which is not built.
     - Not covered yet.
   * - DR37
     - minor
     - Cinj carries the MIM's corner spread into the calibration charge.
     - Open, with the calibration input, which is not built.
     - Not covered yet.
