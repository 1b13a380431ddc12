* sar_comparator

.subckt sar_comparator vdd vss clk inp inn outp outn
xpre vdd vss clk inp inn dp dn sar_preamp
xlat vdd vss clk dp dn outp outn sar_latch
.ends
