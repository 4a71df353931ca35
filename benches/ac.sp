gleam-link ac: transimpedance from the photodiode model to OUT
.include cells/gl_rx.spice
.include benches/supply.spice
.include benches/common.spice
vpd pd 0 0
* DC photocurrent: a positive idc pulls current out of IIN, as light does
.param idc=0
ipd pda 0 dc {idc} ac 1
xdut vdd 0 iin out pd vtune gl_rx

.control
save v(out) v(xdut.tout) v(xdut.vpost)
ac dec 40 1k 10g
write ac.raw v(out) v(xdut.tout) v(xdut.vpost)
.endc
.end
