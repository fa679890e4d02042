* ==============================================================================
* detector.spice    sense and replica detection paths of the readout
* ==============================================================================

.include ../gavel_starved_inverter_n2_p8_l0p15_sn4_sp8_sl0p15.spice
.include ../gavel_starved_inverter_n0p42_p1_l0p15_sn0p84_sp2_sl0p15.spice
.include ../gavel_starved_inverter_n0p84_p1p68_l0p15_sn0p84_sp1p68_sl0p15.spice
.include ../gavel_resistor_array_w0p69_l6p1_s2_n3_d1.spice
.include ../gavel_mim_array_c16p25_u4_8_1_n3_d1.spice

.subckt detector VDD VSS VCO_IN SENSE SELFTEST FB REP_LO REP_HI

* Drivers, starving gates tied on
xdriver1 VCO_IN drive1 VDD VSS VDD VSS gavel_starved_inverter_n2_p8_l0p15_sn4_sp8_sl0p15
xdriver2 VCO_IN drive2 VDD VSS VDD VSS gavel_starved_inverter_n2_p8_l0p15_sn4_sp8_sl0p15
xdriver3 VCO_IN drive3 VDD VSS VDD VSS gavel_starved_inverter_n2_p8_l0p15_sn4_sp8_sl0p15

* Rdet, one interdigitated array for the three paths
xrdet drive1 SENSE drive2 lo_node drive3 hi_node VSS gavel_resistor_array_w0p69_l6p1_s2_n3_d1

* Replicas and self-test capacitor, bottom plates on VSS
xmim lo_node VSS hi_node VSS test_plate VSS VSS gavel_mim_array_c16p25_u4_8_1_n3_d1

* Self-test switch, drain on the self-test plate
xswitch test_plate SELFTEST SENSE VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15

* Threshold stages and output buffers
xthreshold1 SENSE fb_n VDD VSS VDD VSS gavel_starved_inverter_n0p42_p1_l0p15_sn0p84_sp2_sl0p15
xthreshold2 lo_node lo_n VDD VSS VDD VSS gavel_starved_inverter_n0p42_p1_l0p15_sn0p84_sp2_sl0p15
xthreshold3 hi_node hi_n VDD VSS VDD VSS gavel_starved_inverter_n0p42_p1_l0p15_sn0p84_sp2_sl0p15
xbuffer1 fb_n FB VDD VSS VDD VSS gavel_starved_inverter_n0p84_p1p68_l0p15_sn0p84_sp1p68_sl0p15
xbuffer2 lo_n REP_LO VDD VSS VDD VSS gavel_starved_inverter_n0p84_p1p68_l0p15_sn0p84_sp1p68_sl0p15
xbuffer3 hi_n REP_HI VDD VSS VDD VSS gavel_starved_inverter_n0p84_p1p68_l0p15_sn0p84_sp1p68_sl0p15

.ends
