# After port buffering

# Free rel for repair
unset_dont_touch [get_nets rel]
