* pairs, two differential pairs with wiring capacitors
.subckt pairs ap an bp bn xin vdd vss
X0 ap__d1 xin an__d1 vss sg13_lv_nmos w=1u l=1u
Ra1 ap ap__d1 10.5
Rb1 bn bn__x 22
C0 ap an 2f
C1 ap__d1 vss 10f
C2 an__d1 vss 8.5e-15
C3 ap__w2 vdd 0.001p
C4 an vdd 1.5e-15
C5 ap__d1 ap__w2 7f
C6 bp bn 0.5f
C7 bp__x vss 4f
C8 bn__x vss 6F
C9 bn vdd 2.5f
C10 bp vdd 1e-3P
C11 bn__x bn__y 100f
C12 ap bp 3f
.ends pairs
.end
