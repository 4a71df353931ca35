gleam-link block_dcr: gl_dcr's light-source current on 20 uA of ambient light, slow mode
.include cells/gl_bias.spice
.include cells/gl_tia.spice
.include cells/gl_postamp.spice
.include cells/gl_replica.spice
.include cells/gl_dcr.spice
.include cells/gl_buffer.spice
.include benches/supply.spice
.include benches/common.spice
vpd pd 0 0
* a positive current pulls current out of IIN, as light does
.param iamb=20u
ipd pda 0 dc {iamb}

* BLOCKS
* gl_dcr with what it needs, wired as gl_rx wires them: gl_bias, the TIA whose TOUT the light
* raises, the post-amplifier for PG, the replica for RT and the VLS line, and the buffer that
* carries the next stage's load
XBIAS vdd 0 pd pdb nb pb gl_bias
XTIA vdd 0 iin iin tout pd pdb pb nb vlsf gl_tia
XPOST vdd 0 tout vpost pd pdb nb vtune pg gl_postamp
XREP vdd 0 pd pdb nb pb pg vls vls rt gl_replica
XDCR vdd 0 pd pdb nb pb tout rt vls vlsf iin vdc gl_dcr
XBUF vdd 0 vpost out pd pdb nb gl_buffer

* SLOW MODE
* the latch's F node held low through 1 Ohm, so that the operating point takes the slow mode
rslow xdcr.f 0 1

* LIGHT-SOURCE PROBE
* A copy of one of the four 4/0.5 units, its terminals driven to the drawn units' nodes (IIN,
* VDC, DS; body on VDD); a PMOS's id is positive from source to drain.
edsd pdsd 0 iin 0 1
edsg pdsg 0 vdc 0 1
edss pdss 0 xdcr.ds 0 1
xpds pdsd pdsg pdss vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
save v(tout) v(rt) v(vdc) v(iin)
save @m.xpds.msky130_fd_pr__pfet_01v8[id] @rpd[i]
op
let light_ua = -@rpd[i] * 1e6
let src_ua = 4 * @m.xpds.msky130_fd_pr__pfet_01v8[id] * 1e6
let src_share = src_ua / light_ua
let tout_rt_mv = (v(tout) - v(rt)) * 1e3
echo "light_ua = $&light_ua"
echo "src_ua = $&src_ua"
echo "src_share = $&src_share"
echo "tout_rt_mv = $&tout_rt_mv"
.endc
.end
