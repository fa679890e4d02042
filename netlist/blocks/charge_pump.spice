* ==============================================================================
* charge_pump.spice    cascoded charge pump with its own bias
* ==============================================================================
.include ../gavel_current_mirror_n_w4_l8_r1_cl1.spice
.include ../gavel_current_mirror_p_w8_l8_r1_cl1.spice
.include ../gavel_resistor_array_w0p35_l20_s4_n2_d1.spice
.include ../gavel_diff_pair_n_w2_l1_f2_r2.spice

.subckt charge_pump VDD VSS UP DN EN_CP VCTRL

* ------------------------------------------------------------------------------
* Enable and switch drive
* ------------------------------------------------------------------------------
XINEN en_bar EN_CP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIPEN en_bar EN_CP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINUP up_bar UP    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIPUP up_bar UP    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XINDN dn_bar DN    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XIPDN dn_bar DN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
XSREF ref_top en_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
XRREF ref_top ref_mid ref_mid ref VSS gavel_resistor_array_w0p35_l20_s4_n2_d1
XOREF ref en_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ------------------------------------------------------------------------------
* Cascode gate biases
* ------------------------------------------------------------------------------
XNVCP vcp ref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XDVCP vcp vcp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XOVCP vcp EN_CP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XPVCN vcn vcp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4
XDVCN vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=4
XOVCN vcn en_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* ------------------------------------------------------------------------------
* UP mirror input sink
* ------------------------------------------------------------------------------
XMSINK sink_inner ref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 m=2
XCSINK up_in vcn sink_inner VSS sky130_fd_pr__nfet_01v8 w=4 l=1 m=2
XOSINK up_in EN_CP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* ------------------------------------------------------------------------------
* Mirrors and steering switches
* ------------------------------------------------------------------------------
XDNM ref dn_out vcn VSS gavel_current_mirror_n_w4_l8_r1_cl1
XUPM up_in up_out vcp VDD gavel_current_mirror_p_w8_l8_r1_cl1
XSUPV VCTRL up_bar up_out VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSUPD dummy UP     up_out VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
XSDNV VCTRL DN     dn_out VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
XSDND dummy dn_bar dn_out VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15

* ------------------------------------------------------------------------------
* Dummy node buffer
* ------------------------------------------------------------------------------
XBPAIR VCTRL dummy load dummy tail VSS gavel_diff_pair_n_w2_l1_f2_r2
XBTAIL tail ref VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
XBLOAD load load VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1
XBOUT  dummy load VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1
.ends
