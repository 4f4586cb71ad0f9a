* three-to-one divider for the simulation runner tests
.subckt divider top mid bottom
r1 top mid 3k
r2 mid bottom 1k
.ends divider
