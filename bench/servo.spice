Gaspar servo: phase margin of the leakage servo with a Tian probe between hold and sink, slow and fast
* The leaves are connected as in netlist/gaspar.spice, with the probe
* between the servo output hold and the gate of MLK. Keep the two alike.
* The fast state is forced by holding the window ramp settle at vss
* through rsettle; in the slow state rsettle is open and settle sits at
* vdd, as it does from about 20 us after release.

* SUPPLIES AND REFERENCE
vchannel vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
iset nref 0 5u

* BIAS DAC STAND-IN, TRIM AND POWER-DOWN LOW
.include bench/fixture/controls.spice
rpd 0 pd 1k

* CHANNEL WITH THE PROBE
xamp in csa vbn vbp vcasn vdd 0 gaspar_amp
xreset in csa vg ir pd pdb fast vbp hold sink vdd 0 gaspar_reset
vprobe sink hold DC 0 AC 1
iprobe 0 hold DC 0 AC 0
xshaper csa sh vbl 0 gaspar_shaper
xbuffer sh out vbp vdd 0 gaspar_buffer
xbias iref pd pdb trim3 trim2 trim1 trim0 vbn vbp vcasn ir vbl fast rsrc rsrc vdd 0 gaspar_bias
cw_in in 0 5f
cw_csa csa 0 10f
cw_sh sh 0 10f
cw_out out 0 10f
cw_vbl vbl 0 15f
cw_ir ir 0 15f
cw_vbn vbn 0 20f
cw_vbp vbp 0 25f
cw_vcasn vcasn 0 20f
cw_pdb pdb 0 20f
cw_fast fast 0 20f

* SENSOR, LOAD AND LEAKAGE
csensor in 0 1p
cload out 0 1p
ileak 0 in DC 1n

* WINDOW FORCED
rsettle xreset.settle 0 1e15

* Tian's method as in bench/loop.spice, for each state and leakage. The
* rows are judged at 0.2 and 1 nA; 10 nA is printed.
.control
foreach fast 0 1
  if $fast = 1
    alter rsettle = 1
    set state = fast
  else
    set state = slow
  end
  foreach leak 0.2 1 10
    alter ileak dc = $leak*1e-9
    op
    let gate = v(hold)
    let drive = v(in) - v(csa)
    echo "$state state at $leak nA: hold at $&gate V, in above csa by $&drive V"
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 20 0.1 1g
    let tv = -v(hold)/v(sink)
    set voltage_plot = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 20 0.1 1g
    let ti = (1 + i(vprobe))/(-i(vprobe))
    let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
    let tdb = db(t)
    let tphase = 180/pi*cph(t)
    meas ac crossover_hz when tdb=0 fall=1
    meas ac phase_deg find tphase at=crossover_hz
    let pm = 180 + phase_deg
    echo "$state state at $leak nA: crossover $&crossover_hz Hz, margin $&pm deg"
    if $leak = 0.2
      echo "pm_{$state}_low_deg = $&pm"
    end
    if $leak = 1
      echo "pm_{$state}_deg = $&pm"
    end
    if $leak = 10
      echo "pm_{$state}_high_deg = $&pm"
    end
    destroy all
  end
end
.endc
.end
