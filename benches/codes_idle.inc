* code pins held low; only the reset sets the codes
Vload load 0 0
Vph0 ph0 0 0
Vph1 ph1 0 0
Vph2 ph2 0 0
Vph3 ph3 0 0
Vgn0 gn0 0 0
Vgn1 gn1 0 0
Vgn2 gn2 0 0
Vgn3 gn3 0 0
