# a limits file without corners
cell: readout_slice
kit: sky130
limits: limits/no_corner.limits.toml
columns: 8
margin: 0.05

devices:
  follower:
    model: sky130_fd_pr__nfet_03v3_nvt
    w: 2.0
    l: 0.5
  row_select:
    model: sky130_fd_pr__nfet_01v8_lvt
    w: 1.0
    l: 0.15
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
    w: 2.0
    l: 4.0
  bias_reference:
    model: sky130_fd_pr__nfet_01v8
    w: 2.0
    l: 4.0

operating_point:
  vrst: 0.7
  ibias: 1.30e-6

# the next stage, for the mux figures of the shared column buffer
column_buffer:
  c_in: 0.1p
  c_out: 0.2p
  c_adc: 2p
