# Tie cell padding

# Keep one free site on each side of conb_1, because some neighbours break
# npc.2 in the GDS. Each flow step is a new OpenROAD session, so every step
# that legalises sources this file first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
