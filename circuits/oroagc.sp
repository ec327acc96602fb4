* oroagc top level

.subckt oroagc AVDD AVSS DVDD IBIAS VINP VINN VOUTP VOUTN VCTL VCREF CLK RST_N DONE

* Analog core
xcore AVDD AVSS IBIAS VINP VINN VOUTP VOUTN VCTL VCREF CAL GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 OTRIM4 OTRIM3 OTRIM2 OTRIM1 OTRIM0 STROBE GCMP OCMP oroagc_core

* Logic inputs, switching at half the logic supply
ain [RST_N CLK GCMP OCMP] [dig_rst_n dig_clk dig_gcmp dig_ocmp] sar_in
.model sar_in adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=100p fall_delay=100p)

* SAR, co-simulated
* Each deck supplies the sar_logic model line, since only a deck can name $ROOT.
asar [dig_rst_n dig_clk dig_gcmp dig_ocmp]
+ [dig_done dig_cal dig_strobe dig_gtrim4 dig_gtrim3 dig_gtrim2 dig_gtrim1 dig_gtrim0
+ dig_otrim4 dig_otrim3 dig_otrim2 dig_otrim1 dig_otrim0] sar_logic

* Logic outputs, with the edges of a small standard cell instead of the 1 ns default
aout [dig_done dig_cal dig_strobe dig_gtrim4 dig_gtrim3 dig_gtrim2 dig_gtrim1 dig_gtrim0
+ dig_otrim4 dig_otrim3 dig_otrim2 dig_otrim1 dig_otrim0]
+ [drv_done drv_cal drv_strobe drv_gtrim4 drv_gtrim3 drv_gtrim2 drv_gtrim1 drv_gtrim0
+ drv_otrim4 drv_otrim3 drv_otrim2 drv_otrim1 drv_otrim0] sar_out
.model sar_out dac_bridge(out_low=0 out_high={dvdd} out_undef={0.5*dvdd} t_rise=300p t_fall=300p)

* Output buffers
xbuf_done   drv_done   AVSS AVSS DVDD DVDD DONE   sky130_fd_sc_hd__buf_2
xbuf_cal    drv_cal    AVSS AVSS DVDD DVDD CAL    sky130_fd_sc_hd__buf_2
xbuf_strobe drv_strobe AVSS AVSS DVDD DVDD STROBE sky130_fd_sc_hd__buf_2
xbuf_gtrim4 drv_gtrim4 AVSS AVSS DVDD DVDD GTRIM4 sky130_fd_sc_hd__buf_2
xbuf_gtrim3 drv_gtrim3 AVSS AVSS DVDD DVDD GTRIM3 sky130_fd_sc_hd__buf_2
xbuf_gtrim2 drv_gtrim2 AVSS AVSS DVDD DVDD GTRIM2 sky130_fd_sc_hd__buf_2
xbuf_gtrim1 drv_gtrim1 AVSS AVSS DVDD DVDD GTRIM1 sky130_fd_sc_hd__buf_2
xbuf_gtrim0 drv_gtrim0 AVSS AVSS DVDD DVDD GTRIM0 sky130_fd_sc_hd__buf_2
xbuf_otrim4 drv_otrim4 AVSS AVSS DVDD DVDD OTRIM4 sky130_fd_sc_hd__buf_2
xbuf_otrim3 drv_otrim3 AVSS AVSS DVDD DVDD OTRIM3 sky130_fd_sc_hd__buf_2
xbuf_otrim2 drv_otrim2 AVSS AVSS DVDD DVDD OTRIM2 sky130_fd_sc_hd__buf_2
xbuf_otrim1 drv_otrim1 AVSS AVSS DVDD DVDD OTRIM1 sky130_fd_sc_hd__buf_2
xbuf_otrim0 drv_otrim0 AVSS AVSS DVDD DVDD OTRIM0 sky130_fd_sc_hd__buf_2

.ends oroagc
