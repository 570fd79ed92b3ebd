* Channel wake-up run: power-down released at 5 ns, no photon, every node voltage at the end

.control
set num_threads=1
save all
tran 0.1n $&wake_end $&wake_from 0.1n
set filetype=ascii
write wake.raw
.endc
