deck that prints its value but writes no table
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
let value_v = v(a)
echo "value_v = $&value_v"
.endc
.end
