gleam-link level: gyrator M2's current dark, at the pattern's mean and at its 1 level
.include cells/gl_rx.spice
.include benches/supply.spice
.include benches/common.spice
vpd pd 0 0
* a positive current pulls current out of IIN, as light does; the control steps it
ipd pda 0 dc 0
xdut vdd 0 iin out pd vtune gl_rx

* HELD NODES
* A slow loop's state does not follow one bit: at the 1 level each node below keeps its value at
* the mean. Open (1e15 Ohm) for the dark and mean points; HOLD in the control ties each to that
* value through 1 Ohm. One vhold/rhold pair here and one group in HOLD per node.
vhold hold 0 dc 0
rhold hold xdut.vlsf 1e15
vholdd holdd 0 dc 0
rholdd holdd xdut.vdc 1e15

* M2 PROBE
* Extraction renumbers gl_postamp's devices, so M2's current is read off a copy of one unit whose
* terminals are driven to the drawn device's nodes (D2, Y, VPOST; body on VPOST, its own well).
* The main M2 is four units; the model gives a PMOS's id positive from source to drain.
em2d pm2d 0 xdut.xpost.d2 0 1
em2g pm2g 0 xdut.xpost.y 0 1
em2s pm2s 0 xdut.vpost 0 1
xpm2 pm2d pm2g pm2s pm2s sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vdd) v(xdut.nb) v(xdut.pb) v(xdut.tout) v(xdut.vpost) v(xdut.vlsf) v(xdut.vdc) v(xdut.xpost.y) v(xdut.xpost.d2)
save @m.xpm2.msky130_fd_pr__pfet_01v8[id] @rpd[i]

* DARK
op
* the photocurrent as the circuit carries it, through the photodiode's 50 Ohm
let idc_ua = -@rpd[i] * 1e6
let m2_ua = 4 * @m.xpm2.msky130_fd_pr__pfet_01v8[id] * 1e6
write dark.raw idc_ua m2_ua v(vdd) v(xdut.nb) v(xdut.pb) v(xdut.tout) v(xdut.vpost) v(xdut.vlsf)

* PATTERN'S MEAN
alter ipd dc = 5u
op
let idc_ua = -@rpd[i] * 1e6
let m2_ua = 4 * @m.xpm2.msky130_fd_pr__pfet_01v8[id] * 1e6
write mean.raw idc_ua m2_ua v(vdd) v(xdut.nb) v(xdut.pb) v(xdut.tout) v(xdut.vpost) v(xdut.vlsf)

* HOLD
let v0 = v(xdut.vlsf)
alter vhold dc = $&v0
alter rhold = 1
let v0 = v(xdut.vdc)
alter vholdd dc = $&v0
alter rholdd = 1

* PATTERN'S 1 LEVEL
alter ipd dc = 10u
op
let idc_ua = -@rpd[i] * 1e6
let m2_ua = 4 * @m.xpm2.msky130_fd_pr__pfet_01v8[id] * 1e6
write one.raw idc_ua m2_ua v(vdd) v(xdut.nb) v(xdut.pb) v(xdut.tout) v(xdut.vpost) v(xdut.vlsf)
.endc
.end
