# small sizing for the renderer tests
[mos.pair]
w = 4.0
l = 0.5
nf = 2

[mos.tail]
w = 1.26
l = 0.15
nf = 3

[cap.cin]
w = 7.0
l = 7.0
