* ring resistor whose body is not on vss, which the element reader refuses
.subckt parent src_p vdd vss
xrcm    src_p  vss    vdd  rhigh  w=0.5u l=6.7u b=0
.ends parent
