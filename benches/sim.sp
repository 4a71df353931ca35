gleam-link sim: the whole receiver on a PRBS7 photocurrent, 400 Mb/s, 10 uA pp
.include cells/gl_rx.spice
.include benches/supply.spice
.include benches/common.spice
.include benches/prbs7.spice
vpd pd 0 0
xdut vdd 0 iin out pd vtune gl_rx

* Two patterns from 100 ns; the bits are counted over the second (417.5 to 735 ns), and the
* run goes on 5 ns more for the sampling phase, which may lag its bit by up to two bits.
.control
save v(out)
tran 50p 740n
write sim.raw v(out)
.endc
.end
