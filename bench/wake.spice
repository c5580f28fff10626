Gaspar wake: supply ramp with pd high, release at 20 us, MIP at 40 us after release and at 400 us, with 0, 0.2 and 1 nA of leakage
.include netlist/gaspar.spice
.include bench/fixture/controls.spice
.include bench/fixture/channel.spice

* SUPPLY RAMP AND REFERENCE
vchannel vdd 0 PWL(0 0 10u {vdd})
vbench vdd_bench 0 PWL(0 0 10u {vdd})
iset nref 0 PWL(0 0 10u 5u)

* POWER-DOWN HIGH WITH THE SUPPLY, RELEASED AT 20 US WITH A 1 NS EDGE
vpd pd_drive 0 PWL(0 0 10u {vdd} 20u {vdd} 20.001u 0)
rpd pd_drive pd 1k

* SENSOR LEAKAGE, PRESENT THROUGH POWER-DOWN
ileak 0 in DC 0

* MIP 40 US AFTER RELEASE, REFERENCE MIP AT 420 US
isignal 0 in PULSE(0 6.4u 60u 20p 20p 80p 360u)

.control
* The locked rows are judged with no leakage, whose figures keep their
* plain names; the rows with leakage take the suffix of their current.
foreach leak_na 0 0.2 1
  alter ileak dc = $leak_na*1e-9
  tran 10n 430u 0 20n
  if $leak_na = 0
    write wake.raw v(out) v(in) v(xdut.csa) v(xdut.vg)
    set suffix = ""
  end
  if $leak_na = 0.2
    set suffix = "_0p2na"
  end
  if $leak_na = 1
    set suffix = "_1na"
  end
  meas tran vbase_wake avg v(out) from=59u to=60u
  meas tran vpeak_wake min v(out) from=60u to=66u
  meas tran vbase_steady avg v(out) from=419u to=420u
  meas tran vpeak_steady min v(out) from=420u to=426u
  let mip_wake = vbase_wake - vpeak_wake
  let mip_steady = vbase_steady - vpeak_steady
  let baseline_error_mv = 1000*abs(vbase_wake - vbase_steady)
  let mip_error_pct = 100*abs(mip_wake - mip_steady)/mip_steady
  echo "baseline_error{$suffix}_mv = $&baseline_error_mv"
  echo "mip_error{$suffix}_pct = $&mip_error_pct"
  let mip_wake_mv = 1000*mip_wake
  let mip_steady_mv = 1000*mip_steady
  echo "at $leak_na nA: mip after wake $&mip_wake_mv mV, steady $&mip_steady_mv mV"
  foreach t 19u 21u 25u 30u 40u 50u 60u 419u
    meas tran vin find v(in) at=$t
    meas tran vvg find v(xdut.vg) at=$t
    meas tran vhold find v(xdut.hold) at=$t
    meas tran vout find v(out) at=$t
    echo "  at $t: in $&vin vg $&vvg hold $&vhold out $&vout V"
  end
  destroy all
end
.endc
.end
