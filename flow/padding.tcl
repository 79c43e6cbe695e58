# A conb_1 next to some cells breaks npc.2 in the kit's DRC, so every
# legalisation keeps one site clear on each side of it. The padding lives only
# in the session, so each step that legalises sources this file.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
