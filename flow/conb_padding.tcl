# sky130hd's tie cell conb_1 placed beside some cells breaks npc.2 of the kit's DRC, which the
# detailed router does not check: one site of padding on each side of it, set before each step
# of the stock flow that legalises the placement.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
