.subckt gl_wires VDD VSS IIN OUT PD VTUNE PDB NB PB PG VLS VLSF RT TOUT VPOST

* WIRING
* The straps and rails between gl_rx's blocks, drawn by layout/gl_wires.tcl as a leaf of its own
* (DR30). Metal only: it holds no device, and its extracted netlist carries the wires'
* capacitance in place of the estimated wire loads.

.ends gl_wires
