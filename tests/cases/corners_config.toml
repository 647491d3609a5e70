include = "signoff/sky130_fd_sc_hd.limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/lib/sky130_fd_sc_hd/jetcor_sky130_fd_sc_hd_tt_025C_1v80.lib"]

[[corner]]
name = "ss_100C_1v60"
lib = ["build/lib/sky130_fd_sc_hd/jetcor_sky130_fd_sc_hd_ss_100C_1v60.lib"]

[[rebuilt]]
committed = "lib/jetcor_sky130_fd_sc_hd_*.lib"
built = "build/lib/sky130_fd_sc_hd/jetcor_sky130_fd_sc_hd_*.lib"
