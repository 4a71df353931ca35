gleam-link core ac: TIA transimpedance into the post-amplifier and post-amplifier gain at 1 MHz
.include benches/supply.spice
.include benches/common.spice
vpd pd 0 0
ipd pda 0 dc 0 ac 1

* RECEIVER
* gl_rx's instances and its wiring leaf, one for one, but not gl_rx itself: the drawn macro is
* extracted flat, and these rows are about gl_tia and gl_postamp. A pytest test holds the two in step.
XBIAS vdd 0 pd pdb nb pb gl_bias
XTIA vdd 0 iin iin tout pd pdb pb nb vlsf gl_tia
XPOST vdd 0 tout vpost pd pdb nb vtune pg gl_postamp
XREP vdd 0 pd pdb nb pb pg vls vls rt gl_replica
XDCR vdd 0 pd pdb nb pb tout rt vls vlsf iin vdc gl_dcr
XBUF vdd 0 vpost out pd pdb nb gl_buffer
XWIRES vdd 0 iin out pd vtune pdb nb pb pg vls vlsf rt tout vpost gl_wires

.control
save v(tout) v(vpost)
ac lin 1 1meg 1meg
let tia_zt_dbohm = db(v(tout))
let post_gain = mag(v(vpost) / v(tout))
echo "tia_zt_dbohm = $&tia_zt_dbohm"
echo "post_gain = $&post_gain"
.endc
.end
