gleam-link core ac: TIA transimpedance into the post-amplifier and post-amplifier gain at 1 MHz
.include cells/gl_rx.spice
.include cells/gl_bias.spice
.include cells/gl_replica.spice
.include cells/gl_buffer.spice
.include cells/gl_dcr.spice
.include benches/supply.spice
.include benches/common.spice
vpd pd 0 0
ipd pda 0 dc 0 ac 1
xdut vdd 0 iin out pd vtune gl_rx

.control
save v(xdut.tout) v(xdut.vpost)
ac lin 1 1meg 1meg
let tia_zt_dbohm = db(v(xdut.tout))
let post_gain = mag(v(xdut.vpost) / v(xdut.tout))
echo "tia_zt_dbohm = $&tia_zt_dbohm"
echo "post_gain = $&post_gain"
.endc
.end
