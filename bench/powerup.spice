Gaspar powerup: 1 ms supply ramp with pd low, settling of the baseline and of one MIP after the ramp
.include netlist/gaspar.spice
.include bench/fixture/controls.spice
.include bench/fixture/channel.spice

* SUPPLY AND REFERENCE RAMP
vchannel vdd 0 PWL(0 0 1m {vdd})
vbench vdd_bench 0 PWL(0 0 1m {vdd})
iset nref 0 PWL(0 0 1m 5u)

* POWER-DOWN LOW THROUGHOUT
vpd pd_drive 0 0
rpd pd_drive pd 1k

* PROBE CHANNEL
* A second channel on the same supplies and controls takes a MIP every
* 20 us from 20 us after the ramp, so that the baseline of the first one
* is read without pulse tails. The train runs on to the reference MIP at
* 1 ms after the ramp, which therefore sees the same history as every probe.
csensor_probe in_probe 0 1p
cload_probe out_probe 0 1p
xprobe in_probe out_probe iref_probe pd trim3 trim2 trim1 trim0 vdd 0 gaspar
xmiref_probe iref_probe_bench nref vdd_bench vdd_bench sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
viref_probe iref_probe_bench iref_probe 0
isignal 0 in_probe PULSE(0 6.4u 1.02m 20p 20p 80p 20u)

* The baseline error is taken at every time point after the ramp, the MIP
* error at each probe. settle_us is the later of the last time the
* baseline is more than 3 mV off and the first probe from which every
* probe is within 2 %, so the MIP part is resolved to the 20 us spacing.
* A channel with no pulse at the reference probe has not settled within
* the 1 ms watched, and settle_us is then that 1 ms, a lower bound.
.control
save v(out) v(out_probe) v(in) v(xdut.csa) v(xdut.vg)
tran 50n 2.008m 0 100n

* STEADY STATE
meas tran vbase_steady avg v(out) from=1.99m to=2m
meas tran vbefore_steady find v(out_probe) at=2m
meas tran vpeak_steady min v(out_probe) from=2m to=2.006m
let mip_steady = vbefore_steady - vpeak_steady

* BASELINE
let error = abs(v(out) - vbase_steady)
let late = (error gt 3m) * (time gt 1m)
let baseline_settle = vecmax(late*time) - 1m
if baseline_settle < 0
  let baseline_settle = 0
end

* MIP PROBES
let mip_settle = 0
let probe = 20u
let mip_error_40 = 100
if mip_steady < 1m
  echo "no one-MIP pulse 1 ms after the ramp: not settled within the 1 ms watched"
  let mip_settle = 1m
  let probe = 1m
end
while probe < 999u
  let start = 1m + probe
  let stop = start + 6u
  meas tran vbefore find v(out_probe) at=$&start
  meas tran vpeak min v(out_probe) from=$&start to=$&stop
  let mip_error = 100*abs(vbefore - vpeak - mip_steady)/mip_steady
  let probe_us = 1e6*probe
  echo "probe at $&probe_us us: MIP $&mip_error % off"
  if mip_error > 2
    let mip_settle = probe + 20u
  end
  if abs(probe - 40u) < 1u
    let mip_error_40 = mip_error
  end
  let probe = probe + 20u
end

let settle = baseline_settle
if mip_settle > settle
  let settle = mip_settle
end
let settle_us = 1e6*settle
echo "settle_us = $&settle_us"

* DETAIL
meas tran vbase_40 find v(out) at=1.04m
let baseline_error_40 = 1000*abs(vbase_40 - vbase_steady)
let baseline_settle_us = 1e6*baseline_settle
let mip_settle_us = 1e6*mip_settle
let mip_steady_mv = 1000*mip_steady
echo "baseline settles at $&baseline_settle_us us, MIP at $&mip_settle_us us, steady MIP $&mip_steady_mv mV"
echo "40 us after the ramp: baseline $&baseline_error_40 mV off, MIP $&mip_error_40 % off"
foreach t 0.5m 1m 1.02m 1.04m 1.1m 1.2m 1.3m 1.5m 2m
  meas tran vin find v(in) at=$t
  meas tran vcsa find v(xdut.csa) at=$t
  meas tran vvg find v(xdut.vg) at=$t
  meas tran vout find v(out) at=$t
  echo "at $t: in $&vin csa $&vcsa vg $&vvg out $&vout V"
end
.endc
.end
