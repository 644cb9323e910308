* Kit comparison with a grown step

Vzardd vdd_zar 0 {vdd}

.control
set num_threads=1
tran 100p 80n 0 100p
.endc

.end
