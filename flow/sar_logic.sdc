# ------------------------------------------------------------------------------
# sar_logic.sdc  timing constraints of the SAR logic
# ------------------------------------------------------------------------------
current_design sar_logic

# ---- clocks ------------------------------------------------------------------
create_clock -name CLK -period 31.25 [get_ports CLK]

# CCLK is CLK & convert. Yosys maps it to the NOR2 _249_ of 1_2_yosys.v, whose
# other input is the inverted CLK, and the flow script stops if that cell no
# longer drives CCLK. The clock is put on the gate's leaf pin because the
# timer otherwise traces its latency through the register behind convert.
create_generated_clock -name CCLK -source [get_ports CLK] -combinational \
  [get_pins _249_/Y]

# ---- derates -----------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- drivers -----------------------------------------------------------------
# Kit cells as in the converter bench, and the SR latch of sar_core on OUTP
# and OUTN.
set_driving_cell -lib_cell sg13g2_buf_2  -pin X [get_ports CLK]
set_driving_cell -lib_cell sg13g2_buf_1  -pin X [get_ports {RST_N LP}]
set_driving_cell -lib_cell sg13g2_nor2_1 -pin Y [get_ports {OUTP OUTN}]

# ---- loads -------------------------------------------------------------------
# Input pins of the typical Liberty (sg13g2_stdcell_typ_1p20V_25C), in pF.
# SMP drives the sg13g2_buf_4 and CCLK the sg13g2_buf_2 of sar_core. DP and DN
# drive the inverters of sar_drivers, whose gate widths at L = 0.13 um (6 um
# on bits 9 and 7, 7.5 um on bit 8 with the gain unit's tristate inverter,
# then 3, 1.5 and 0.9 um) are scaled by sg13g2_inv_1 (2.87 fF for 1.86 um, so
# 1.54 fF/um). Bits 7 to 9 add the 2 fF of wiring of the drivers deck. DOUT
# and DVALID leave the macro into 10 fF.
set_load 0.00370 [get_ports SMP]
set_load 0.00262 [get_ports CCLK]
set_load 0.01125 [get_ports {DP[9] DN[9] DP[7] DN[7]}]
set_load 0.01356 [get_ports {DP[8] DN[8]}]
set_load 0.00463 [get_ports {DP[6] DN[6]}]
set_load 0.00231 [get_ports {DP[5] DN[5]}]
set_load 0.00139 [get_ports {DP[4] DN[4] DP[3] DN[3] DP[2] DN[2] DP[1] DN[1] DP[0] DN[0]}]
set_load 0.010 [get_ports {DOUT[*] DVALID}]

# ---- decision inputs ---------------------------------------------------------
# OUTP and OUTN settle after CCLK rises and hold until the next evaluation.
# The bounds are path_ns at ss_cold (4.61 ns) and path_fastest_ns at ff_hot
# (2.11 ns) of the comparator bench in make signoff at commit 790049e, on the
# extracted comparator. The bench times them from the CCLK pin of sar_core through its
# clock buffer, the comparator and the SR latch, at 1 mV overdrive. A larger
# overdrive decides sooner, so the minimum is not a bound for the first
# decisions, whose hold slack is near 18 ns.
set_input_delay -clock CCLK -reference_pin [get_ports CCLK] -max 4.61 \
  [get_ports {OUTP OUTN}]
set_input_delay -clock CCLK -reference_pin [get_ports CCLK] -min 2.11 \
  [get_ports {OUTP OUTN}]

# ---- other inputs and outputs ------------------------------------------------
# RST_N and LP are asynchronous and pass synchronisers, so they get a fifth
# of the period.
set_input_delay -clock CLK -max 6.25 [get_ports {RST_N LP}]
set_input_delay -clock CLK -min 0.0  [get_ports {RST_N LP}]

# The drivers move on the falling edge, and the settling rows allow the DAC
# 14 ns before the next evaluation, so DP and DN must switch within 1.625 ns
# of the falling edge (14 ns ahead of the next rising edge). Counting to CLK
# at the pin rather than to CCLK at the comparator leaves the CCLK latency as
# margin.
set_output_delay -clock CLK -max 14.0 [get_ports {DP[*] DN[*]}]
set_output_delay -clock CLK -min 0.0  [get_ports {DP[*] DN[*]}]

# SMP and CCLK get no output delay. SMP is ordered against SMPD inside
# sar_core, and CCLK is the comparator's clock.
set_output_delay -clock CLK -max 6.25 [get_ports {DOUT[*] DVALID}]
set_output_delay -clock CLK -min 0.0  [get_ports {DOUT[*] DVALID}]
