gleam-link sim: the whole receiver on a PRBS7 photocurrent, 400 Mb/s, ipp peak to peak on iamb
.include cells/gl_rx.spice
.include benches/supply.spice
.include benches/common.spice
.include benches/prbs7.spice
.param ipp=10u iamb=0
.csparam ipp_a={ipp}
vpd pd 0 0
xdut vdd 0 iin out pd vtune gl_rx

* LEVEL SOURCE
* DC beside the pattern, whose DC is its mean: -ipp/2 gives the 0 level, +ipp/2 the 1 level.
* 0 in the transient; its AC drives the .noise runs.
ilev pda 0 dc 0 ac 1

* HELD NODES
* gl_dcr's correction stays at the mean's value at both levels: each held node gets a
* vhold_NODE / rhold_NODE pair here and its name in `held` below, the one list that the holds
* and the written operating points follow. Open (1e15) but at the levels.
vhold_vlsf hold_vlsf 0 dc 0
rhold_vlsf hold_vlsf xdut.vlsf 1e15
vhold_vdc hold_vdc 0 dc 0
rhold_vdc hold_vdc xdut.vdc 1e15

* LEVELS AND NOISE
* The .op at the mean light (iamb + ipp/2) sets the held nodes; .op and .noise at the 0 level
* (iamb) and the 1 level (iamb + ipp) give OUT's noise there, swept to 12 GHz and integrated to
* exactly 10 GHz by the post step, with the 1 level's shot noise. The noise is an estimate from
* .noise: ngspice's devices are silent in transient, so the count's 7-sigma margin comes from
* these runs. The default solver: KLU breaks .noise.
* TRANSIENT
* From the .op at the mean, with the holds open and ilev at 0. Two patterns from 100 ns; the
* bits are counted over the second (417.5 to 735 ns), and the run goes on 5 ns more for the
* sampling phase, which may lag its bit by up to two bits.
.control
set held = ( vlsf vdc )
set keep = ( )
foreach node $held
  set keep = ( $keep v(xdut.$node) )
end

* MEAN
op
let iphoto = @ipd[current] + @ilev[current]
write opmean.raw v(out) $keep iphoto
foreach node $held
  let vset = v(xdut.$node)
  alter vhold_$node dc = $&vset
  alter rhold_$node = 1
end
destroy all

* 0 LEVEL
let step = -0.5 * ipp_a
alter ilev dc = $&step
op
let iphoto = @ipd[current] + @ilev[current]
write op0.raw v(out) $keep iphoto
noise v(out) ilev dec 100 10k 12g
setplot noise1
write noise0.raw onoise_spectrum inoise_spectrum
destroy all

* 1 LEVEL
let step = 0.5 * ipp_a
alter ilev dc = $&step
op
let iphoto = @ipd[current] + @ilev[current]
write op1.raw v(out) $keep iphoto
noise v(out) ilev dec 100 10k 12g
setplot noise1
write noise1.raw onoise_spectrum inoise_spectrum
destroy all

* TRANSIENT
alter ilev dc = 0
foreach node $held
  alter rhold_$node = 1e15
end
save v(out)
tran 50p 740n
write sim.raw v(out)
.endc
.end
