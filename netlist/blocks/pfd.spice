* ==============================================================================
* pfd.spice    phase-frequency detector of kit standard cells
* ==============================================================================
* The kit cells are instances by name, their subcircuits come from the kit.
* Tap cells hold no devices and are left out.

.subckt pfd VDD VSS REF FB UP DN

* flip-flops, D tied high
Xup REF VDD reset_b VSS VSS VDD VDD up_q sky130_fd_sc_hd__dfrtp_1
Xdn FB  VDD reset_b VSS VSS VDD VDD dn_q sky130_fd_sc_hd__dfrtp_1

* output buffers
Xup_out up_q VSS VSS VDD VDD UP sky130_fd_sc_hd__buf_8
Xdn_out dn_q VSS VSS VDD VDD DN sky130_fd_sc_hd__buf_8

* reset path
Xboth  dn_q up_q VSS VSS VDD VDD both_n sky130_fd_sc_hd__nand2_1
Xdelay both_n VSS VSS VDD VDD reset_b sky130_fd_sc_hd__buf_2

.ends
