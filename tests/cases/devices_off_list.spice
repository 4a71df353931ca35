* Devices off the list among good ones (test input of tests/test_devices.py)
.subckt gl_offlist VDD VSS IN OUT
XMN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=1 ad = 1.16 as=1.16 pd=8.58 ps=8.58
XRGOOD IN MID VSS sky130_fd_pr__res_high_po w=1.41 l=3.13 ; a drawable width
XRWIDE MID VSS VSS sky130_fd_pr__res_high_po w=1 l=12.6 ; no generator draws 1 um
XCMIM OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; a MIM capacitor
CIDEAL OUT VSS 1p ; a capacitor in a block is a device
.ends gl_offlist

* The top places blocks; its capacitors are wire loads
.subckt gl_offtop VDD VSS IN OUT
XA VDD VSS IN MID gl_offlist
XB VDD VSS MID OUT gl_offlist
CWMID MID VSS 8f
.ends gl_offtop
