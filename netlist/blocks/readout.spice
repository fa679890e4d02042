* ==============================================================================
* readout.spice    PLL capacitance readout, the six blocks and their glue
* ==============================================================================
.include vco.spice
.include detector.spice
.include charge_pump.spice
.include loop_filter.spice
.include pfd.spice
.include lock_window.spice
.include ../gavel_resistor_array_w0p35_l20_s2_n4_d1.spice

.subckt readout VDD VSS REF SENSE EN_BIAS EN_VCO EN_CP PRESET SELFTEST MISS FB REP_LO REP_HI VCO_OUT

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
xvco      VDD VSS vctrl EN_VCO vco_edge vco
xdetector VDD VSS vco_edge SENSE SELFTEST fb_edge lo_edge hi_edge detector
xpfd      VDD VSS REF fb_pfd up dn pfd
xpump     VDD VSS up dn EN_CP vctrl charge_pump
xfilter   vctrl VSS loop_filter
xwindow   VDD VSS up dn REF miss_flag lock_window

* ------------------------------------------------------------------------------
* VCTRL preset
* ------------------------------------------------------------------------------
* R1 + (R2 || R4) above the tap and R3 below it put the tap at 0.4 VDD,
* near the lock point of the VCO at tt.
xdivider  VDD upper upper preset_tap preset_tap divider_foot upper preset_tap VSS gavel_resistor_array_w0p35_l20_s2_n4_d1
xfoot     divider_foot EN_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
xpreset_b PRESET VSS VSS VDD VDD preset_n sky130_fd_sc_hd__inv_1
xpass_n   vctrl PRESET   preset_tap VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpass_p   vctrl preset_n preset_tap VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
* SPICE names are case-blind, so the inner edges carry names apart from the
* ports that buffer them. The PFD takes FB through a buffer of its own, and
* each replica edge drives an equal unused buffer, so the three edges carry
* the same load and the PFD's wire stays off the sense path.
xout_fb   fb_edge   VSS VSS VDD VDD FB      sky130_fd_sc_hd__buf_2
xpfd_fb   fb_edge   VSS VSS VDD VDD fb_pfd  sky130_fd_sc_hd__buf_2
xout_lo   lo_edge   VSS VSS VDD VDD REP_LO  sky130_fd_sc_hd__buf_2
xload_lo  lo_edge   VSS VSS VDD VDD lo_load sky130_fd_sc_hd__buf_2
xout_hi   hi_edge   VSS VSS VDD VDD REP_HI  sky130_fd_sc_hd__buf_2
xload_hi  hi_edge   VSS VSS VDD VDD hi_load sky130_fd_sc_hd__buf_2
xout_vco  vco_edge  VSS VSS VDD VDD VCO_OUT sky130_fd_sc_hd__buf_2
xout_miss miss_flag VSS VSS VDD VDD MISS    sky130_fd_sc_hd__buf_2

.ends
