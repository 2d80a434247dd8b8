* ------------------------------------------------------------------------------
* core_io.inc  logic output cells and the analog core
* ------------------------------------------------------------------------------
* ---- logic output cells on VDDD -------------------------------------------
* The routed logic of the OpenROAD flow (make flow) ends every output in an
* sg13g2_buf_1, SMP and CCLK too; the benches use the same cells.
XOSMP  smp  a_smp  vddd 0 sg13g2_buf_1
XOCCLK cclk a_cclk vddd 0 sg13g2_buf_1
XODP9  dp9  a_dp9  vddd 0 sg13g2_buf_1
XODP8  dp8  a_dp8  vddd 0 sg13g2_buf_1
XODP7  dp7  a_dp7  vddd 0 sg13g2_buf_1
XODP6  dp6  a_dp6  vddd 0 sg13g2_buf_1
XODP5  dp5  a_dp5  vddd 0 sg13g2_buf_1
XODP4  dp4  a_dp4  vddd 0 sg13g2_buf_1
XODP3  dp3  a_dp3  vddd 0 sg13g2_buf_1
XODP2  dp2  a_dp2  vddd 0 sg13g2_buf_1
XODP1  dp1  a_dp1  vddd 0 sg13g2_buf_1
XODP0  dp0  a_dp0  vddd 0 sg13g2_buf_1
XODN9  dn9  a_dn9  vddd 0 sg13g2_buf_1
XODN8  dn8  a_dn8  vddd 0 sg13g2_buf_1
XODN7  dn7  a_dn7  vddd 0 sg13g2_buf_1
XODN6  dn6  a_dn6  vddd 0 sg13g2_buf_1
XODN5  dn5  a_dn5  vddd 0 sg13g2_buf_1
XODN4  dn4  a_dn4  vddd 0 sg13g2_buf_1
XODN3  dn3  a_dn3  vddd 0 sg13g2_buf_1
XODN2  dn2  a_dn2  vddd 0 sg13g2_buf_1
XODN1  dn1  a_dn1  vddd 0 sg13g2_buf_1
XODN0  dn0  a_dn0  vddd 0 sg13g2_buf_1

* ---- analog core ------------------------------------------------------------
XCORE vinp vinn smp cclk dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 outp outn vref vdda 0 sar_core
