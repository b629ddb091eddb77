* run at tt, 1.8 V, 27 C
.include cells.spice
xdut inp inn outp outn vcm ibias g0 g1 g2 g3 g4 g5 g6 rng vdd 0 chirlev
.control
op
.endc
.param vdd=1.8
.end
