# Tie cell padding

# Keep one free site on each side of conb_1, because some neighbours break npc.2 beside it
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
