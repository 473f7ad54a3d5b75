* Comparator core

.subckt comparator avdd avss vbp inp inn clk cmp_en en ln rst dec

xpre avdd avss vbp inp inn outp outn en ln rst done preamp
xlat avdd avss clk cmp_en outp outn dec done latch

.ends comparator
