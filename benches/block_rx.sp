gleam-link block rx: transimpedance at 1 MHz of the drawn macro, extracted whole
.include cells/gl_rx.spice
.include benches/supply.spice
.include benches/common.spice
vpd pd 0 0
ipd pda 0 dc 0 ac 1
xdut vdd 0 iin out pd vtune gl_rx

.control
save v(out)
ac lin 1 1meg 1meg
let rx_zt_dbohm = db(v(out))
echo "rx_zt_dbohm = $&rx_zt_dbohm"
.endc
.end
