# a flow mapping that is never closed
cell: readout_slice
kit: sky130
limits: signoff/readout_slice.limits.toml
columns: 8
devices:
  follower: {model: sky130_fd_pr__nfet_03v3_nvt, w: 2.0, l: 0.5
  row_select: {model: sky130_fd_pr__nfet_01v8_lvt, w: 1.0, l: 0.15}
