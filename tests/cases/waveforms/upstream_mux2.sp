* Real upstream output: the transistor-level mux2_4 driving the pin, switched on its S input
* A0 low and A1 high, so X follows S through three stages and the four-finger output stage.
.subckt stimulus_upstream_mux2 out vpwr v0=0 v1=1.8
vdrive drive 0 pwl(0 {v0} 40p {v0} 100p {v1})
xdriver 0 vpwr drive 0 0 vpwr vpwr out sky130_fd_sc_hd__mux2_4
cwire out 0 3f
.ends
