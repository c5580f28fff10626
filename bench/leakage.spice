Gaspar leakage: one MIP with DC sensor leakage into in, and the largest leakage the channel takes
.include netlist/gaspar.spice
.include bench/fixture/controls.spice
.include bench/fixture/channel.spice

* SUPPLIES AND REFERENCE
vchannel vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
iset nref 0 5u

* POWER-DOWN LOW
vpd pd_drive 0 0
rpd pd_drive pd 1k

* SENSOR LEAKAGE, HOLES INTO IN AS THE SIGNAL
ileak 0 in DC 1n

* ONE MIP AT 2 US
isignal 0 in PULSE(0 6.4u 2u 20p 20p 80p 1)

* Each leakage gets its own operating point and one-MIP transient. The
* list is walked upwards and the last value whose peak is within 5 % of the
* peak with no leakage and whose peaking time is inside its window is kept,
* so a value above a failing one never counts.
.control
set held = 0
set failed = 0
foreach leak_na 0 0.2 1 2 5 10 20 50 100
  alter ileak dc = $leak_na*1e-9
  tran 1n 8u 0 4n
  meas tran vbase avg v(out) from=1.5u to=2u
  meas tran vpeak min v(out) from=2u to=8u
  meas tran tmin min_at v(out) from=2u to=8u
  meas tran vcsa avg v(xdut.csa) from=1.5u to=2u
  meas tran vvg avg v(xdut.vg) from=1.5u to=2u
  meas tran vhold avg v(xdut.hold) from=1.5u to=2u
  let mip = 1000*(vbase - vpeak)
  let tpeak = 1e6*(tmin - 2u)
  if $leak_na = 0
    set mip_0 = $&mip
  end
  let change = 100*(mip - $mip_0)/$mip_0
  echo "at $leak_na nA: mip $&mip mV ($&change % from 0 nA), tpeak $&tpeak us, csa $&vcsa V, vg $&vvg V, hold $&vhold V"
  if $leak_na = 0.2
    echo "mip_change_low_pct = $&change"
    echo "tpeak_low_us = $&tpeak"
  end
  if $leak_na = 1
    echo "mip_mv = $&mip"
    echo "mip_change_pct = $&change"
    echo "tpeak_us = $&tpeak"
  end
  let inside = (abs(change) le 5) and (tpeak ge 0.7) and (tpeak le 1.3)
  if inside = 0
    set failed = 1
  end
  if $failed = 0
    set held = $leak_na
  end
  destroy all
end
echo "max_leakage_na = $held"
.endc
.end
