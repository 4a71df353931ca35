.subckt gl_rx VDD VSS IIN OUT PD VTUNE

XBIAS VDD VSS PD PDB NB PB gl_bias
XTIA VDD VSS IIN IIN TOUT PD PDB PB NB VLSF gl_tia
XPOST VDD VSS TOUT VPOST PD PDB NB VTUNE PG gl_postamp
XREP VDD VSS PD PDB NB PB PG VLS VLS RT gl_replica
XDCR VDD VSS PD PDB NB PB TOUT RT VLS VLSF IIN VDC gl_dcr
XBUF VDD VSS VPOST OUT PD PDB NB gl_buffer

* ESTIMATED WIRE LOADS
* Estimates of the routing between blocks, which is not drawn. TOUT has none: gl_tia and
* gl_postamp abut there, and their extracted netlists carry their own wiring.
CWIIN IIN VSS 10f
CWVPOST VPOST VSS 8f
CWOUT OUT VSS 15f
CWNB NB VSS 20f
CWPB PB VSS 20f

.ends gl_rx
