* LOGIC PINS
Rclk clk_source clk 50
Rrst_n rst_n_source rst_n 50
Rstrobe strobe_source strobe 50
Rcode0 code0_source code0 50
Rcode1 code1_source code1 50
Rcode2 code2_source code2 50
Rcode3 code3_source code3 50
Rcode4 code4_source code4 50
Rcode5 code5_source code5 50
Rcode6 code6_source code6 50
Rcode7 code7_source code7 50

* DIAG stays low in the cosimulated decks. The diag bench runs the scan from PWL sources.
Vdiag diag_source 0 0
Rdiag diag_source diag 50

Xdut iref clk rst_n strobe code7 code6 code5 code4 code3 code2 code1 code0 diag busy status2 status1
+ status0 led_k vdda vddd 0 0 snoramp
Cload_busy busy 0 50f
Cload_status2 status2 0 50f
Cload_status1 status1 0 50f
Cload_status0 status0 0 50f
