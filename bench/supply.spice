Gaspar supply: pulse at out from a +1 mV step on the channel's vdd, against one MIP
.include netlist/gaspar.spice
.include bench/fixture/controls.spice
.include bench/fixture/channel.spice

* SUPPLIES AND REFERENCE
* Only the channel's own supply steps, by 1 mV in 100 ns at 50 us. The
* bench supply and the reference stay put.
vchannel vdd 0 PWL(0 {vdd} 50u {vdd} 50.1u {vdd+1m})
vbench vdd_bench 0 {vdd}
iset nref 0 5u

* POWER-DOWN LOW
vpd pd_drive 0 0
rpd pd_drive pd 1k

* ONE MIP AT 2 US
isignal 0 in PULSE(0 6.4u 2u 20p 20p 80p 1)

* The MIP steps out down. charge_e is positive when the step's pulse at
* out has that polarity too, and the pulse is its largest excursion from
* the baseline just before the step.
.control
save v(out) v(in) v(xdut.csa)
tran 2n 58u 0 10n

* ONE MIP
meas tran vbase_mip avg v(out) from=1.5u to=2u
meas tran vpeak_mip min v(out) from=2u to=8u
let mip = vbase_mip - vpeak_mip

* SUPPLY STEP
meas tran vbase_step avg v(out) from=49u to=50u
meas tran vlow_step min v(out) from=50u to=58u
meas tran vhigh_step max v(out) from=50u to=58u
let step = vbase_step - vlow_step
if vhigh_step - vbase_step > step
  let step = vbase_step - vhigh_step
end

let charge_e = 4000*step/mip
echo "charge_e = $&charge_e"
let mip_mv = 1000*mip
let step_mv = 1000*step
echo "mip_mv = $&mip_mv"
echo "step_mv = $&step_mv"
meas tran vcsa_before avg v(xdut.csa) from=49u to=50u
meas tran vcsa_after avg v(xdut.csa) from=50.5u to=51u
meas tran vin_before avg v(in) from=49u to=50u
meas tran vin_after avg v(in) from=50.5u to=51u
let csa_step_mv = 1000*(vcsa_after - vcsa_before)
let in_step_mv = 1000*(vin_after - vin_before)
echo "steps: in $&in_step_mv mV, csa $&csa_step_mv mV"
.endc
.end
