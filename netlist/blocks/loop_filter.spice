* ==============================================================================
* loop_filter.spice    zero resistor, C1 and C2 of the loop filter
* ==============================================================================

.include ../gavel_resistor_array_w0p35_l3p55_s4_n2_d1.spice
.include ../gavel_mim_bank_c6000_250_s30.spice

.subckt loop_filter VCTRL VSS

* R, the two resistors of the array in series
xresistor VCTRL mid mid c1_top VSS gavel_resistor_array_w0p35_l3p55_s4_n2_d1

* C1 under R, C2 across the filter, bottom plates on VSS
xcaps c1_top VSS VCTRL VSS gavel_mim_bank_c6000_250_s30

.ends
