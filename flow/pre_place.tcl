# Before port buffering

# Leave rel to the release flop
# The port buffer would put a drive-1 buffer between the _4 release flop and ls_up, and that load is
# the reason for the _4 flop.
set_dont_touch [get_nets rel]
