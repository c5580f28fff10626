* Gaspar channel
* The wire loads are estimates for a 150 um by 250 um macro with the core
* beside the shaper, at about 0.1 fF/um of met1 or met2 over substrate.
* Wiring inside the drawn amplifier and reset is in their extraction, so
* cw_in and cw_csa hold only the straps between the cells and to the pad
* and the shaper.

.subckt gaspar in out iref pd trim3 trim2 trim1 trim0 vdd vss

* BLOCKS
xamp in csa vbn vbp vcasn vdd vss gaspar_amp
xreset in csa vg ir pd pdb fast vbp hold hold vdd vss gaspar_reset
xshaper csa sh vbl vss gaspar_shaper
xbuffer sh out vbp vdd vss gaspar_buffer
xbias iref pd pdb trim3 trim2 trim1 trim0 vbn vbp vcasn ir vbl fast rsrc rsrc vdd vss gaspar_bias

* WIRE LOADS
cw_in in vss 5f        $ pad strap to the amplifier and the reset, 50 um
cw_csa csa vss 10f     $ amplifier to reset and C1, 100 um
cw_sh sh vss 10f       $ shaper to follower gate, 100 um
cw_out out vss 10f     $ follower to pin, 100 um
cw_vbl vbl vss 15f     $ reference to R1, 150 um
cw_ir ir vss 15f       $ bias to replica, 150 um
cw_vbn vbn vss 20f     $ bias to folding sink, 200 um
cw_vbp vbp vss 25f     $ bias to load and follower source, 250 um
cw_vcasn vcasn vss 20f $ bias to cascode, 200 um
cw_pdb pdb vss 20f     $ bias to reset switches, 200 um
cw_fast fast vss 20f   $ bias wake window to reset, 200 um

.ends gaspar
