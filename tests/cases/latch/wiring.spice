* wiring: Magic-style pieces and wiring capacitors for the latch cross-check's sum over one net
.subckt wiring OUTP OUTN VSS
X0 OUTP__label3xt1 OUTN__label4xt2 VSS__label6xt1 VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1375 pd=1.05 as=0.275 ps=2.1 w=0.5 l=0.5
Rw0 OUTP OUTP__label3xt1 120.5
Rw1 OUTN OUTN__label4xt2 98.25
Cw0 OUTP__label3xt5 VSS__label6xt1 1.5e-15
Cw1 OUTP OUTN__label4xt2 2f
Cw2 OUTP__label3xt1 OUTP__label3xt5 9e-15
Cw3 OUTN dip 0.25f
.ends wiring
