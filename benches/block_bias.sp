gleam-link bias block: one NB unit's current, copying NB into a held drain
.include cells/gl_bias.spice
vdd vdd 0 {vdd}
* PD high until 100 ns: the run starts from the state that power-down forces, as in the wake bench
vpd pd 0 dc 0 pulse({vdd} 0 100n 200p 200p 10u 20u)
xbias vdd 0 pd pdb nb pb gl_bias

* NB UNIT
* One 2/0.5 unit as the blocks place it, its drain held at half the supply: the blocks' NB
* units see 0.35 V (buffer tail) to 1.3 V (post-amplifier sink) across them.
vd d 0 {vdd / 2}
xunit d nb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(vd) v(nb) v(pd)
tran 1n 1.5u
* the last point, 1.3 us after PD falls
let nb_unit_ua = -i(vd)[length(i(vd)) - 1] * 1e6
echo "nb_unit_ua = $&nb_unit_ua"
.endc
.end
