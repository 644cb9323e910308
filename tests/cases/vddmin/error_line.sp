deck that asks for a vector that does not exist
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let value_v = v(nowhere)
echo "value_v = 1"
.endc
.end
