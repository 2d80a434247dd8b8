* The cells of bench comparator
* sar_comparator
.subckt sar_comparator INP INN
.ends
