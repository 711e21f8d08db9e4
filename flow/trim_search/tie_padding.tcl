# ------------------------------------------------------------------------------
# tie_padding.tcl : keep tie cells one site clear
# ------------------------------------------------------------------------------

# A conb_1 placed against some cells breaks npc.2, so every legalisation
# keeps a free site on each side of it.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
