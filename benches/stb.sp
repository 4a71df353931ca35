gleam-link stb: loop gains of the TIA's shunt feedback, the replica loop and gl_dcr's light loop, by Tian's probe
.include benches/supply.spice
.include benches/common.spice
vpd pd 0 0
* ambient light, for the light loop, which rests off in the dark; dcr_fast 1 holds gl_dcr in its
* fast mode (its latch's F node tied to VDD through 1 Ohm)
.param iamb=0 dcr_fast=0
.csparam dcr_fast_a={dcr_fast}
ipd pda 0 dc {iamb}

* RECEIVER
* This mirrors gl_rx, instance for instance and with its wiring leaf gl_wires, with three breaks
* added: the TIA's RFI port goes to its own node rfi instead of IIN, the replica's own
* level-shift gate (its VLS port) to vlsr instead of the VLS line it drives, and gl_dcr's TOUT
* input to toutd. Each break is at a block's port, so the straps stay whole on the line's side.
* A pytest test holds the two in step.
XBIAS vdd 0 pd pdb nb pb gl_bias
XTIA vdd 0 iin rfi tout pd pdb pb nb vlsf gl_tia
XPOST vdd 0 tout vpost pd pdb nb vtune pg gl_postamp
XREP vdd 0 pd pdb nb pb pg vls vlsr rt gl_replica
XDCR vdd 0 pd pdb nb pb toutd rt vls vlsf iin vdc gl_dcr
XBUF vdd 0 vpost out pd pdb nb gl_buffer
XWIRES vdd 0 iin out pd vtune pdb nb pb pg vls vlsf rt tout vpost gl_wires

* TIA LOOP PROBE
* Between Rf's end (RFI) and the input (IIN), amplifier side positive. Both sources rest at
* zero, so the probe leaves the operating point alone; the control block drives one at a time.
vtia_probe iin rfi dc 0 ac 0
itia_probe 0 iin dc 0 ac 0

* REPLICA LOOP PROBE
* Between the VLS line (VLSO, the loop capacitor's node) and the replica's own source gate,
* amplifier side positive; the main TIA's source stays on the VLS line, outside the loop.
vrep_probe vlsr vls dc 0 ac 0
irep_probe 0 vlsr dc 0 ac 0

* LIGHT LOOP PROBE
* Between TOUT and gl_dcr's input, which is a resistor into a gate, amplifier side positive
vdcr_probe toutd tout dc 0 ac 0
idcr_probe 0 toutd dc 0 ac 0

* FAST-MODE HOLD
vhold_f hold_f 0 dc {vdd}
rhold_f hold_f xdcr.f 1e15

.control
if dcr_fast_a > 0.5
  alter rhold_f = 1
end
save v(iin) v(rfi) i(vtia_probe) v(vlsr) v(vls) i(vrep_probe) v(toutd) v(tout) i(vdcr_probe)

* TIA LOOP
alter vtia_probe acmag=1
alter itia_probe acmag=0
ac dec 40 10 20g
write tia_voltage.raw v(iin) v(rfi) i(vtia_probe)
alter vtia_probe acmag=0
alter itia_probe acmag=1
ac dec 40 10 20g
write tia_current.raw v(iin) v(rfi) i(vtia_probe)
alter itia_probe acmag=0

* REPLICA LOOP
alter vrep_probe acmag=1
alter irep_probe acmag=0
ac dec 40 10 20g
write replica_voltage.raw v(vlsr) v(vls) i(vrep_probe)
alter vrep_probe acmag=0
alter irep_probe acmag=1
ac dec 40 10 20g
write replica_current.raw v(vlsr) v(vls) i(vrep_probe)
alter irep_probe acmag=0

* LIGHT LOOP
alter vdcr_probe acmag=1
alter idcr_probe acmag=0
ac dec 40 10 20g
write dcr_voltage.raw v(toutd) v(tout) i(vdcr_probe)
alter vdcr_probe acmag=0
alter idcr_probe acmag=1
ac dec 40 10 20g
write dcr_current.raw v(toutd) v(tout) i(vdcr_probe)
alter idcr_probe acmag=0
.endc
.end
