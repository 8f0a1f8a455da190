* Control drivers
.subckt drivers wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn write_a write_a_b write_b write_b_b
+ read_a read_a_b read_b read_b_b precharge precharge_b reset reset_b down vdd vss

* write gates of set A and set B
Xwa wr_a vss vss vdd vdd write_a sky130_fd_sc_hd__buf_1
Xwab wr_a vss vss vdd vdd write_a_b sky130_fd_sc_hd__inv_1
Xwb wr_b vss vss vdd vdd write_b sky130_fd_sc_hd__buf_1
Xwbb wr_b vss vss vdd vdd write_b_b sky130_fd_sc_hd__inv_1

* read gates
Xra rd_a vss vss vdd vdd read_a sky130_fd_sc_hd__buf_1
Xrab rd_a vss vss vdd vdd read_a_b sky130_fd_sc_hd__inv_1
Xrb rd_b vss vss vdd vdd read_b sky130_fd_sc_hd__buf_1
Xrbb rd_b vss vss vdd vdd read_b_b sky130_fd_sc_hd__inv_1

* precharge
Xpc pre vss vss vdd vdd precharge sky130_fd_sc_hd__buf_1
Xpcb pre vss vss vdd vdd precharge_b sky130_fd_sc_hd__inv_1

* ramp reset and sink
Xrr ramp_rst vss vss vdd vdd reset sky130_fd_sc_hd__buf_1
Xrrb ramp_rst vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1
Xdn ramp_dn vss vss vdd vdd down sky130_fd_sc_hd__buf_1
.ends drivers
