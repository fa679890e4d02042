#!/bin/sh
# ==============================================================================
# pfd_fixtures.sh    writes the PFD bench fixtures pfd_*.spice
# ==============================================================================
# Run from this folder: sh pfd_fixtures.sh

# Start and end of a 20 ps ramp, in ps from time zero, for a time in ps
# counted from the start of the second REF edge at 28 ns
start() { awk "BEGIN { printf \"%.4fp\", 28000 + $1 }"; }
end()   { awk "BEGIN { printf \"%.4fp\", 28020 + $1 }"; }

# Gate that holds an output low until its ramp, after the first cycle
hold() {
    if [ "$2" = 0 ]; then
        echo "V$1on $1_on VSS 1"
    else
        echo "V$1on $1_on VSS pwl(0 1 20n 1 20.02n 0 $(start $2) 0 $(end $2) 1)"
    fi
}

# name, description, UP rise, DN rise, UP fall, DN fall, RESET_B low time,
# error lost (ps)
fixture() {
    first=$(awk "BEGIN { print ($5 < $6 ? $5 : $6) }")
    last=$(awk "BEGIN { print $first + $7 }")
    cat >pfd_$1.spice <<END
* ==============================================================================
* pfd_$1.spice    fixture PFD, $2
* ==============================================================================
* Written by pfd_fixtures.sh. Piecewise-linear logic for the bench's second
* REF edge, which starts at 28 ns. Every gate is a 20 ps ramp of its own
* source, and min and max of parallel ramps bend only at source corners, so
* each edge is exact. From the start of the REF edge, UP rises no earlier
* than $3 ps and DN no earlier than $4 ps, UP falls at $5 ps and DN at $6 ps,
* and RESET_B is low for $7 ps from the first fall. An error under $8 ps is
* lost from either side.
.subckt pfd VDD VSS REF FB UP DN
Bref r VSS V = V(REF, VSS) / V(VDD, VSS)
Bfb  f VSS V = V(FB, VSS) / V(VDD, VSS)
$(hold up $3)
$(hold dn $4)
Vupoff up_off VSS pwl(0 1 $(start $5) 1 $(end $5) 0)
Vdnoff dn_off VSS pwl(0 1 $(start $6) 1 $(end $6) 0)
Vlate  late   VSS pwl(0 0 $(start $8) 0 $(end $8) 1)
Vearly early  VSS pwl(0 0 $(start -$8) 0 $(end -$8) 1)
Bup_gate up_g VSS V = max(min(V(r, VSS), max(V(f, VSS), V(late, VSS))), min(V(f, VSS), V(early, VSS)))
Bup UP VSS V = V(VDD, VSS) * min(V(up_g, VSS), min(V(up_on, VSS), V(up_off, VSS)))
Bdn DN VSS V = $9
Vreset reset_level VSS pwl(0 1 $(start $first) 1 $(end $first) 0 $(start $last) 0 $(end $last) 1)
Breset reset_b VSS V = V(VDD, VSS) * V(reset_level, VSS)
.ends
END
}

dn="V(VDD, VSS) * min(V(f, VSS), min(V(dn_on, VSS), V(dn_off, VSS)))"
fixture linear         "ideal edges, no dead zone"      0  0  2500 2500 400 0    "$dn"
fixture up_late        "UP rises last and falls first"  60 0  570  680  400 0    "$dn"
fixture dn_late        "DN rises last and falls first"  0  60 680  570  400 0    "$dn"
fixture overlap_inside "0.68 ns of overlap"             0  0  680  680  400 0    "$dn"
fixture overlap_past   "0.72 ns of overlap"             0  0  720  720  400 0    "$dn"
fixture dead_inside    "2 ps of the error lost"         0  0  2500 2500 400 2    "$dn"
fixture dead_past      "3 ps of the error lost"         0  0  2500 2500 400 3    "$dn"
fixture bend_inside    "9.8 ps of the error lost"       0  0  2500 2500 400 9.8  "$dn"
fixture bend_past      "11.3 ps of the error lost"      0  0  2500 2500 400 11.3 "$dn"
fixture dn_stuck       "DN never rises"                 0  0  2500 2500 400 0    "0"
