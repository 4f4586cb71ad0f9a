# small search space over tests/cases/small.toml, for the search tests
[mos.pair]
wf = [1.0, 4.0]
nf = [1, 3]

[cap.cin]
side = [5.0, 8.0]

[timing]
t_pre = [10, 20]
