gleam-link sim: the whole receiver on a PRBS7 photocurrent, 400 Mb/s, 10 uA pp
.include cells/gl_rx.spice
.include benches/common.spice
.include benches/prbs7.spice
vpd pd 0 0
xdut vdd 0 iin out pd vtune gl_rx

* second pattern only: the first one carries the start of the run
.control
save v(out) v(xdut.tout) v(xdut.vpost)
tran 20p 735n
meas tran out_max max v(out) from=417.5n to=735n
meas tran out_min min v(out) from=417.5n to=735n
let out_pp_mv = (out_max - out_min) * 1000
echo "out_pp_mv = $&out_pp_mv"
write sim.raw v(out) v(xdut.tout) v(xdut.vpost)
.endc
.end
