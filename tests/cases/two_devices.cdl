* a test input: one MOS, one resistor, with a continuation line
.SUBCKT two A B VSS
M1 A B VSS VSS sg13_lv_nmos w=2u
+ l=0.13u ng=2
R1 A B VSS rppd w=1u l=4u b=0
.ENDS two
