gleam-link rewake: a short power-down of an awake receiver, then the wake that follows it
.include cells/gl_rx.spice
.include benches/supply.spice
.include benches/common.spice
.param pdhigh=40n
* ambient light: a DC photocurrent, pulling current out of IIN
.param iamb=0
ipd pda 0 {iamb}

* PD high until 200 ns wakes the receiver from the power-down DC point; PD is high again from
* 1000 ns for pdhigh, and the wake after that fall is timed against the .op value (PD low)
vpd pd 0 dc 0 pwl(0 {vdd} 200n {vdd} 200.2n 0 1000n 0 1000.2n {vdd} {1000.2n+pdhigh} {vdd} {1000.4n+pdhigh} 0)
xdut vdd 0 iin out pd vtune gl_rx

.control
save v(vdd) v(out) v(xdut.nb) v(xdut.pb)
op
write op.raw v(vdd) v(out) v(xdut.nb) v(xdut.pb)
destroy all
save v(pd) v(out) v(xdut.nb) v(xdut.pb)
tran 0.5n 2.5u
write tran.raw v(pd) v(out) v(xdut.nb) v(xdut.pb)
.endc
.end
