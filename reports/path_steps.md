# Path truth step limit

Every path of `designs/ci_paths.txt` was run in ngspice at each limit below, 54 runs in 63 s on 6 cores (commit b7ed29d with uncommitted changes, 2026-12-21 14:36 UTC). A limit holds when no stage delay, slew or wire delay and no path delay moves by more than 0.05 ps against the run at a quarter of it.

| limit ps | against ps | largest move ps | figure | holds |
|---|---|---|---|---|
| 4 | 1 | 0.1660 | adder4 b[0] sum[3] rise _060_ _062_ _065_ _070_ _071_ _076_ _077_ _078_ _084_ _085_ _086_ stage 8 _078_ slew | no |
| 2 | 0.5 | 0.0423 | adder4 a[0] sum[3] rise _060_ _062_ _065_ _070_ _071_ _076_ _077_ _078_ _084_ _085_ _086_ stage 8 _078_ slew | yes |
| 1 | 0.25 | 0.0144 | adder4 b[0] sum[3] rise _060_ _062_ _065_ _070_ _071_ _076_ _077_ _078_ _084_ _085_ _086_ stage 8 _078_ slew | yes |
| 0.5 | 0.125 | 0.0177 | muxtree select[2] out[1] fall _35_ _36_ _37_ path | yes |

The largest limit that holds is 2 ps.
