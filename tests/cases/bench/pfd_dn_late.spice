* ==============================================================================
* pfd_dn_late.spice    fixture PFD, DN rises last and falls first
* ==============================================================================
* Written by pfd_fixtures.sh. Piecewise-linear logic for the bench's second
* REF edge, which starts at 28 ns. Every gate is a 20 ps ramp of its own
* source, and min and max of parallel ramps bend only at source corners, so
* each edge is exact. From the start of the REF edge, UP rises no earlier
* than 0 ps and DN no earlier than 60 ps, UP falls at 680 ps and DN at 570 ps,
* and RESET_B is low for 400 ps from the first fall. An error under 0 ps is
* lost from either side.
.subckt pfd VDD VSS REF FB UP DN
Bref r VSS V = V(REF, VSS) / V(VDD, VSS)
Bfb  f VSS V = V(FB, VSS) / V(VDD, VSS)
Vupon up_on VSS 1
Vdnon dn_on VSS pwl(0 1 20n 1 20.02n 0 28060.0000p 0 28080.0000p 1)
Vupoff up_off VSS pwl(0 1 28680.0000p 1 28700.0000p 0)
Vdnoff dn_off VSS pwl(0 1 28570.0000p 1 28590.0000p 0)
Vlate  late   VSS pwl(0 0 28000.0000p 0 28020.0000p 1)
Vearly early  VSS pwl(0 0 28000.0000p 0 28020.0000p 1)
Bup_gate up_g VSS V = max(min(V(r, VSS), max(V(f, VSS), V(late, VSS))), min(V(f, VSS), V(early, VSS)))
Bup UP VSS V = V(VDD, VSS) * min(V(up_g, VSS), min(V(up_on, VSS), V(up_off, VSS)))
Bdn DN VSS V = V(VDD, VSS) * min(V(f, VSS), min(V(dn_on, VSS), V(dn_off, VSS)))
Vreset reset_level VSS pwl(0 1 28570.0000p 1 28590.0000p 0 28970.0000p 0 28990.0000p 1)
Breset reset_b VSS V = V(VDD, VSS) * V(reset_level, VSS)
.ends
