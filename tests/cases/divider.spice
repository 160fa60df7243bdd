* divider for the run input test
.subckt divider a b
r1 a b 1k
r2 b 0 3k
.ends
