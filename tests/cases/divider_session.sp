* resistive divider for a session
vsupply top 0 dc 1
rupper top middle 1k
rlower middle 0 3k
.control
set num_threads=1
.endc
.end
