* latch_strongarm: StrongARM latch of the topology trial in Comparators, a trial circuit and not a design
* it is built from the catalogue cells of latch_comparator, whose schematic netlist defines them and must be included
.subckt latch_strongarm INP INN CLK OUTP OUTN VDD VSS
XTAIL cs CLK VSS VSS plain_nfet_w1_l0p5_f2
XPAIR x y INP INN cs VSS plain_pair_lvt_w16_l0p5_f16
XLNP OUTP OUTN y VSS plain_nfet_w1_l0p5_f2
XLNN OUTN OUTP x VSS plain_nfet_w1_l0p5_f2
XLPP OUTP OUTN VDD VDD VSS plain_pfet_w8_l0p75_f8
XLPN OUTN OUTP VDD VDD VSS plain_pfet_w8_l0p75_f8
XRESETX x CLK VDD VDD VSS plain_pfet_w2_l0p75_f2
XRESETY y CLK VDD VDD VSS plain_pfet_w2_l0p75_f2
XRESETOUTP OUTP CLK VDD VDD VSS plain_pfet_w2_l0p75_f2
XRESETOUTN OUTN CLK VDD VDD VSS plain_pfet_w2_l0p75_f2
.ends latch_strongarm
