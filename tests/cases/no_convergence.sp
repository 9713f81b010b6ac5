* a source that equals its own node plus 1 V: no operating point exists
r1 n 0 1k
b1 n 0 v = v(n) + 1
.control
set num_threads=1
op
wrdata op.txt v(n)
.endc
.end
