# tunectl: a site either side of every conb_1 before each legalisation (conb_1 beside some cells breaks npc.2)
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
