* Control drivers of a row of four cores
.subckt drivers_row wr_a wr_b rd_a rd_b pre ramp_rst ramp_dn write_a write_a_b write_b write_b_b
+ read_a read_a_b read_b read_b_b precharge precharge_b reset reset_b down vdd vss

* Each memory line carries four cores' gates, so its drivers are four times
* the column's. The ramp has one reset and one sink, so its drivers are the
* column's.

* write gates of set A and set B
Xwa wr_a vss vss vdd vdd write_a sky130_fd_sc_hd__buf_4
Xwab wr_a vss vss vdd vdd write_a_b sky130_fd_sc_hd__inv_4
Xwb wr_b vss vss vdd vdd write_b sky130_fd_sc_hd__buf_4
Xwbb wr_b vss vss vdd vdd write_b_b sky130_fd_sc_hd__inv_4

* read gates
Xra rd_a vss vss vdd vdd read_a sky130_fd_sc_hd__buf_4
Xrab rd_a vss vss vdd vdd read_a_b sky130_fd_sc_hd__inv_4
Xrb rd_b vss vss vdd vdd read_b sky130_fd_sc_hd__buf_4
Xrbb rd_b vss vss vdd vdd read_b_b sky130_fd_sc_hd__inv_4

* precharge
Xpc pre vss vss vdd vdd precharge sky130_fd_sc_hd__buf_4
Xpcb pre vss vss vdd vdd precharge_b sky130_fd_sc_hd__inv_4

* ramp reset and sink
Xrr ramp_rst vss vss vdd vdd reset sky130_fd_sc_hd__buf_1
Xrrb ramp_rst vss vss vdd vdd reset_b sky130_fd_sc_hd__inv_1
Xdn ramp_dn vss vss vdd vdd down sky130_fd_sc_hd__buf_1
.ends drivers_row
