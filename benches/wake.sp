gleam-link wake: power-down current, wake time, active power and the dark operating point
.include cells/gl_rx.spice
.include benches/supply.spice
.include benches/common.spice
* ambient light: a DC photocurrent, pulling current out of IIN
.param iamb=0
ipd pda 0 {iamb}
* PD high until 200 ns, then low: the transient starts from the power-down DC point, while
* the op analysis takes the source's DC value (PD low) for the final, dark value.
vpd pd 0 dc 0 pulse({vdd} 0 200n 200p 200p 10u 20u)
xdut vdd 0 iin out pd vtune gl_rx

* PROBE COPIES
* Extraction renumbers the drawn cells' devices, so M1's, the post-amplifier's and the buffer
* tail's margins are read off a copy of one unit whose terminals are driven, through ideal voltage
* sources, to the drawn device's node voltages. Each copy draws its own mismatch sample; the main
* devices are 4 units, the tail 64 fingers of the copy's size.
em1d pm1d 0 xdut.xpost.y 0 1
em1g pm1g 0 xdut.xpost.g1 0 1
xpm1 pm1d pm1g 0 0 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
epostd pposd 0 xdut.vpost 0 1
epostg pposg 0 xdut.tout 0 1
eposts ppos 0 xdut.xpost.s 0 1
eposb pposb 0 vdd 0 1
xppost pposd pposg ppos pposb sky130_fd_pr__pfet_01v8 w=22.5 l=0.18 nf=1 ad=6.525 as=6.525 pd=45.58 ps=45.58
etaild ptaild 0 out 0 1
etailg ptailg 0 xdut.nb 0 1
etails ptails 0 xdut.xbuf.tails 0 1
xptail ptaild ptailg ptails 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.29 ps=2.29

.control
save v(vdd) v(out) v(xdut.nb) v(xdut.pb) v(xdut.vpost) v(xdut.tout) v(xdut.xpost.y) v(xdut.xpost.s) v(xdut.xbuf.tails)
save @m.xpm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xppost.msky130_fd_pr__pfet_01v8[vdsat] @m.xppost.msky130_fd_pr__pfet_01v8[id]
save @m.xptail.msky130_fd_pr__nfet_01v8[vdsat] i(vtune)
op

* SATURATION MARGINS AND POST-AMP CURRENT
* V_DS from the node voltages, V_DSAT from the model; one unit stands for its copies.
let m1_sat_mv = (v(xdut.xpost.y) - abs(@m.xpm1.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "m1_sat_mv = $&m1_sat_mv"
let post_sat_mv = (v(xdut.xpost.s) - v(xdut.vpost) - abs(@m.xppost.msky130_fd_pr__pfet_01v8[vdsat])) * 1000
echo "post_sat_mv = $&post_sat_mv"
let tail_sat_mv = (v(out) - v(xdut.xbuf.tails) - abs(@m.xptail.msky130_fd_pr__nfet_01v8[vdsat])) * 1000
echo "tail_sat_mv = $&tail_sat_mv"
let ipost_ua = 4 * abs(@m.xppost.msky130_fd_pr__pfet_01v8[id]) * 1e6
echo "ipost_ua = $&ipost_ua"
let vtune_na = -i(vtune) * 1e9
echo "vtune_na = $&vtune_na"
write op.raw v(vdd) v(out) v(xdut.nb) v(xdut.pb) v(xdut.vpost) v(xdut.tout)
destroy all
save v(pd) v(out) v(xdut.nb) v(xdut.pb) i(vdd)
tran 0.5n 1.5u
write tran.raw v(pd) v(out) v(xdut.nb) v(xdut.pb) i(vdd)
.endc
.end
