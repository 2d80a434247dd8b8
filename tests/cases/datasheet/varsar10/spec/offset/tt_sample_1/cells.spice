* The cells of bench offset
* sar_cdac, extracted by Magic
.subckt sar_cdac TOPP TOPN VSS
.ends
* sar_sampler
.subckt sar_sampler VINP VINN
.ends
