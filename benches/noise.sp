gleam-link noise: input-referred noise current, 10 kHz to 250 MHz (swept to 300 MHz)
.include cells/gl_rx.spice
.include benches/supply.spice
.include benches/common.spice
vpd pd 0 0
* DC photocurrent: a positive idc pulls current out of IIN, as light does
.param idc=0
ipd pda 0 dc {idc} ac 1
xdut vdd 0 iin out pd vtune gl_rx

* The summary flag keeps each device's spectrum, for the share figures.
.control
noise v(out) ipd dec 100 10k 300meg 1
setplot noise1
write noise.raw all
.endc
.end
