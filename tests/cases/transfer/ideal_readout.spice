* ==============================================================================
* ideal_readout.spice    ideal readout with exactly linear detection paths
* ==============================================================================
* Written by hand. REF is delayed by a matched line of 24.53 ns, so the VCO
* edge leads the next REF edge by 470 ps, and each path charges its node
* through 4 kOhm from an ideal driver. The threshold stages and their
* 1 kOhm, 200 fF outputs are alike in the three paths, and every port and
* the PFD's input fb_pfd are driven by ideal buffers. R3 across the supply
* draws 1800 uA, and the paths draw nothing from VDD. The sense interval is
* 4 kOhm ln 2 (Cs + 50 fF - 90 fF), 2.77 ps/fF, over a span of
* 4 kOhm ln 2 50 fF (138.6 ps), so every reading equals Cs and the
* nonlinearity is only the simulation's error. VCTRL stays at 0.72 V.
.subckt readout VDD VSS REF SENSE EN_BIAS EN_VCO EN_CP PRESET SELFTEST MISS FB REP_LO REP_HI VCO_OUT
Rsource REF      line  50
Tdelay  line     VSS   vco_edge VSS z0=50 td=24.53n
Rload   vco_edge VSS   50
Edrive  drive    VSS   vco_edge VSS 2
Rsense  drive    SENSE 4k
Rlo     drive    lo    4k
Clo     lo       VSS   90f
Rhi     drive    hi    4k
Chi     hi       VSS   140f
Bfb     fb_step  VSS   V = 0.9 * (1 + tanh(10 * (V(SENSE) - 0.9)))
Blo     lo_step  VSS   V = 0.9 * (1 + tanh(10 * (V(lo) - 0.9)))
Bhi     hi_step  VSS   V = 0.9 * (1 + tanh(10 * (V(hi) - 0.9)))
Rfb     fb_step  fb_edge 1k
Cfb     fb_edge  VSS   200f
Rlo_out lo_step  lo_edge 1k
Clo_out lo_edge  VSS   200f
Rhi_out hi_step  hi_edge 1k
Chi_out hi_edge  VSS   200f
Efb     FB       VSS   fb_edge VSS 1
Epfd    fb_pfd   VSS   fb_edge VSS 1
Elo     REP_LO   VSS   lo_edge VSS 1
Ehi     REP_HI   VSS   hi_edge VSS 1
Evco    VCO_OUT  VSS   vco_edge VSS 2
Rmiss   MISS     VSS   1k
Vctrl   vctrl    VSS   0.72
R3      VDD      VSS   1k
.ends readout
