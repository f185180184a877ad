# the default specification with a margin of 30%, beyond what the grid reaches: size writes the design
# that misses the fewest rows, follower 4/0.9 um and row select 1/0.25 um, with its misses
cell: readout_slice
kit: sky130
limits: signoff/readout_slice.limits.toml
columns: 8
# every binding row is held this fraction of its limit inside it, at every corner
margin: 0.3

devices:
  follower:
    model: sky130_fd_pr__nfet_03v3_nvt
  row_select:
    model: sky130_fd_pr__nfet_01v8_lvt
  reset:
    model: sky130_fd_pr__nfet_01v8
    w: 0.42
    l: 0.5
  photodiode:
    model: sky130_fd_pr__diode_pw2nd_05v5
    w: 2.0
    l: 2.0
  column_bias:
    model: sky130_fd_pr__nfet_01v8
  bias_reference:
    model: sky130_fd_pr__nfet_01v8

operating_point: {}

# the next stage, for the mux figures of the shared column buffer
column_buffer:
  c_in: 0.1p
  c_out: 0.2p
  c_adc: 2p
