* Channel seed check: the operating point that a woken run starts from, every node voltage

.control
set num_threads=1
save all
op
set filetype=ascii
write seed.raw
.endc
