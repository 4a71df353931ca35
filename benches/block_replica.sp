gleam-link block_replica: the replica loop's M2 current against its target, 1.6 NB units
.include cells/gl_bias.spice
.include cells/gl_postamp.spice
.include cells/gl_replica.spice
.include benches/supply.spice
* the nominal VTUNE, as benches/common.spice sets it (its photodiode and load are not used here)
.param vtune_nom=0.9
vpd pd 0 0

* BLOCKS
* gl_replica with what it needs, wired as gl_rx wires them: gl_bias for NB, PB and PDB,
* gl_postamp for PG, VLSO on the replica's own level-shift gate. The post-amplifier's input
* sits on the replica's RT, the dark level that the main TIA copies.
XBIAS vdd 0 pd pdb nb pb gl_bias
XPOST vdd 0 rt vpost pd pdb nb vtune pg gl_postamp
XREP vdd 0 pd pdb nb pb pg vls vls rt gl_replica

* PROBES
* Extraction renumbers the devices, so each current is read off a copy of one unit whose
* terminals are driven to the drawn device's nodes: the replica's XM2 (D2, YR, VPR; body on VPR,
* its own well) and an NB unit, 2/0.5 with gate and drain on NB, as gl_bias's NB diodes run.
* The model gives a PMOS's id positive from source to drain.
em2d pm2d 0 xrep.d2 0 1
em2g pm2g 0 xrep.yr 0 1
em2s pm2s 0 xrep.vpr 0 1
xpm2 pm2d pm2g pm2s pm2s sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
enb pnb 0 nb 0 1
xpnb pnb pnb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(nb) v(vls) v(rt) v(xrep.d2) v(xrep.vpr)
save @m.xpm2.msky130_fd_pr__pfet_01v8[id] @m.xpnb.msky130_fd_pr__nfet_01v8[id]
op
let rep_m2_ua = @m.xpm2.msky130_fd_pr__pfet_01v8[id] * 1e6
let nb_unit_ua = @m.xpnb.msky130_fd_pr__nfet_01v8[id] * 1e6
let rep_m2_target_ua = 1.6 * nb_unit_ua
let rep_m2_ratio = rep_m2_ua / nb_unit_ua
let vlso_v = v(vls)
echo "rep_m2_ua = $&rep_m2_ua"
echo "rep_m2_target_ua = $&rep_m2_target_ua"
echo "rep_m2_ratio = $&rep_m2_ratio"
echo "vlso_v = $&vlso_v"
.endc
.end
