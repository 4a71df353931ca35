gleam-link powerup: start-up from a supply ramp, 0 to VDD in 10 us, with PD held low
.include cells/gl_rx.spice
.include benches/common.spice
* ambient light: a DC photocurrent, pulling current out of IIN
.param iamb=0
ipd pda 0 {iamb}
vpd pd 0 0

* RAMPED SUPPLIES
* The op analysis takes each source's DC value (full supply, PD low) for the final, dark value;
* the transient starts from the ramps' zero, with every node at 0 V. VTUNE follows the supply.
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vtune vtune 0 dc {vtune_nom} pwl(0 0 10u {vtune_nom})
xdut vdd 0 iin out pd vtune gl_rx

.control
save v(vdd) v(out) v(xdut.nb) v(xdut.pb)
op
write op.raw v(vdd) v(out) v(xdut.nb) v(xdut.pb)
destroy all
save v(vdd) v(pd) v(out) v(xdut.nb) v(xdut.pb)
tran 1n 12u
write tran.raw v(vdd) v(pd) v(out) v(xdut.nb) v(xdut.pb)
.endc
.end
