Gaspar charge: peak per MIP from 1 to 20 MIP with 0 and 1 nA into in, csa headroom and recovery after 20 MIP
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

* SENSOR LEAKAGE
ileak 0 in DC 0

* CHARGE AT 2 US
* vshape is one MIP (6.409 uA for 0.1 ns with 20 ps edges, 4,000 e-) and
* vmips scales it, so alter sets the charge in MIP.
vshape shape 0 PULSE(0 6.409 2u 20p 20p 80p 1)
vmips mips 0 DC 1
bsignal 0 in I = 1e-6*v(mips)*v(shape)

* CASCODE FLOOR
* A copy of M3 sees M3's gate, source and drain through unity buffers and
* carries no current of the channel, so its vdsat is M3's at every time
* point. The floor of csa is fold plus that vdsat, where M3 leaves
* saturation and the amplifier's gain collapses.
egate3 gate3 0 xdut.vcasn 0 1
esource3 source3 0 xdut.xamp.fold 0 1
edrain3 drain3 0 xdut.csa 0 1
xfloor3 drain3 gate3 source3 0 sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Each leakage gets a short run for 1, 5 and 10 MIP and a long one for
* 20 MIP, which also gives the headroom and the recovery. The recovery is
* the time after the charge from which out stays within 1 mV of its
* baseline; 100 us means it had not by the end of the run.
.control
save v(out) v(in) v(xdut.csa) v(xdut.xamp.fold) @m.xfloor3.msky130_fd_pr__nfet_01v8[vdsat]
foreach leak_na 0 1
  alter ileak dc = $leak_na*1e-9
  foreach charge 1 5 10
    alter vmips dc = $charge
    tran 2n 6u 0 10n
    meas tran vbase avg v(out) from=1.5u to=2u
    meas tran vpeak min v(out) from=2u to=6u
    let per_mip = 1000*(vbase - vpeak)/$charge
    set mip{$charge}_{$leak_na} = $&per_mip
    destroy all
  end

  alter vmips dc = 20
  tran 10n 102u 0 20n
  meas tran vbase avg v(out) from=1.5u to=2u
  meas tran vpeak min v(out) from=2u to=6u
  meas tran tpeak min_at v(out) from=2u to=6u
  let per_mip = 1000*(vbase - vpeak)/20
  set mip20_{$leak_na} = $&per_mip
  let tpeak_us = 1e6*(tpeak - 2u)
  set tpeak20_{$leak_na} = $&tpeak_us

  * headroom of csa above the cascode floor
  let floor = v(xdut.xamp.fold) + @m.xfloor3.msky130_fd_pr__nfet_01v8[vdsat]
  let margin = 1000*(v(xdut.csa) - floor)
  meas tran headroom min margin from=2u to=102u
  set headroom_{$leak_na} = $&headroom
  meas tran csa_rest avg v(xdut.csa) from=1.5u to=2u
  meas tran csa_low min v(xdut.csa) from=2u to=102u
  meas tran floor_rest avg floor from=1.5u to=2u
  meas tran in_rest avg v(in) from=1.5u to=2u
  echo "levels at $leak_na nA: in $&in_rest V, csa $&csa_rest V at rest and $&csa_low V lowest, floor $&floor_rest V at rest"

  * recovery
  let deviation = abs(v(out) - vbase)
  meas tran outside when deviation=1m cross=last
  meas tran deviation_end find deviation at=102u
  if deviation_end < 1m
    let recovery = 1e6*(outside - 2u)
  else
    let recovery = 100
  end
  set recovery_{$leak_na} = $&recovery
  destroy all
end

echo "mip1_0na_mv = $mip1_0"
echo "mip5_0na_mv = $mip5_0"
echo "mip10_0na_mv = $mip10_0"
echo "mip20_0na_mv = $mip20_0"
echo "mip1_1na_mv = $mip1_1"
echo "mip5_1na_mv = $mip5_1"
echo "mip10_1na_mv = $mip10_1"
echo "mip20_1na_mv = $mip20_1"
let linearity_0na = 100*($mip20_0/$mip1_0 - 1)
let linearity_1na = 100*($mip20_1/$mip1_1 - 1)
echo "linearity_0na_pct = $&linearity_0na"
echo "linearity_1na_pct = $&linearity_1na"
echo "headroom_1na_mv = $headroom_1"
echo "headroom at 0 nA: $headroom_0 mV; 20 MIP peaks at $tpeak20_0 and $tpeak20_1 us"
echo "recovery_0na_us = $recovery_0"
echo "recovery_1na_us = $recovery_1"
.endc
.end
