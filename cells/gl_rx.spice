.subckt gl_rx VDD VSS IIN OUT PD VTUNE

XBIAS VDD VSS PD PDB NB PB gl_bias
XTIA VDD VSS IIN IIN TOUT PD PDB PB NB VLSF gl_tia
XPOST VDD VSS TOUT VPOST PD PDB NB VTUNE PG gl_postamp
XREP VDD VSS PD PDB NB PB PG VLS VLS RT gl_replica
XDCR VDD VSS PD PDB NB PB TOUT RT VLS VLSF IIN VDC gl_dcr
XBUF VDD VSS VPOST OUT PD PDB NB gl_buffer

* WIRING
* Every strap between the blocks and the rails that join theirs, drawn as one leaf; its extracted
* netlist replaces the estimated wire loads.
XWIRES VDD VSS IIN OUT PD VTUNE PDB NB PB PG VLS VLSF RT TOUT VPOST gl_wires

.ends gl_rx
