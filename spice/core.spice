* Time-comparator core

.subckt core inp inn clkc vcm code5 code4 code3 code2 code1 code0 sel2 sel1 sel0 outp outn valid g vdd vss
xcomparator inp inn clkc outp outn valid vdd vss comparator
xdelay clkc clkt code5 code4 code3 code2 code1 code0 sel2 sel1 sel0 vcm vdd vss delay_line
xtcomp valid clkt g vdd vss tcomp

* wire estimates
cwire_clkc clkc vss 8f
cwire_clkt clkt vss 3f
cwire_valid valid vss 5f
.ends core
