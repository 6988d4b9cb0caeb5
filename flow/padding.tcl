# conb_1 beside some cells breaks npc.2 in the GDS, and the padding is lost between steps, so every
# step that legalises sets it again
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
