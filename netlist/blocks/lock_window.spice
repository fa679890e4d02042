* ==============================================================================
* lock_window.spice    phase error window and MISS capture
* ==============================================================================

.include ../gavel_starved_inverter_n1_p2_l0p15_sn4_sp8_sl0p15.spice

.subckt lock_window VDD VSS UP DN REF MISS

* window delays, starving gates tied on
xup_delay UP up_early VDD VSS VDD VSS gavel_starved_inverter_n1_p2_l0p15_sn4_sp8_sl0p15
xdn_delay DN dn_early VDD VSS VDD VSS gavel_starved_inverter_n1_p2_l0p15_sn4_sp8_sl0p15
xup_clock up_early VSS VSS VDD VDD up_late sky130_fd_sc_hd__inv_1
xdn_clock dn_early VSS VSS VDD VDD dn_late sky130_fd_sc_hd__inv_1

* each edge sampled one window after the other
xlag  up_late DN VSS VSS VDD VDD dn_in_time sky130_fd_sc_hd__dfxtp_1
xlead dn_late UP VSS VSS VDD VDD up_in_time sky130_fd_sc_hd__dfxtp_1
xmiss up_in_time dn_in_time VSS VSS VDD VDD flag sky130_fd_sc_hd__nand2_1

* capture on the falling edge of REF
xref     REF VSS VSS VDD VDD ref_b sky130_fd_sc_hd__inv_1
xcapture ref_b flag VSS VSS VDD VDD MISS sky130_fd_sc_hd__dfxtp_1
.ends
