* fielo_lf: second-order loop filter, R1 28 kohm, C1 12.5 pF, C2 1 pF
.subckt fielo_lf vctrl vss

* R1 in series with C1
Xr1 vctrl mid vss sky130_fd_pr__res_high_po w=0.69 l=58.6 $ 28 kohm, wider than minimum for matching and tolerance
Xc1a mid  vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3 $ C1 12.5 pF in five 2.5 pF plates
Xc1b mid  vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
Xc1c mid  vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
Xc1d mid  vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3
Xc1e mid  vss sky130_fd_pr__cap_mim_m3_1 w=35.3 l=35.3

* C2 across
Xc2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ 1 pF, the pulse-set detector lost edges in lock at the fast corners with 0.8 pF

.ends fielo_lf
